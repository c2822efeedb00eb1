input-referred noise of the front end with its loads

* parameters
.param vcm=0.5

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vpd_src pd_src 0 0
vboost_src boost_src 0 0
vrst_src rst_src 0 0
rpd pd_src pd 1k
rboost boost_src boost 1k
rrst rst_src rst 1k

* sources
* sensor at zero differential input, 10 kOhm in each leg
vcm cm 0 {vcm}
vsig sig_p cm dc 0 ac 1
rinp sig_p inp 10k
rinn cm inn 10k

* DUT
.include netlist/integrator.spice
xbias vdd vss pd boost vmid ib_gm ib_cmfb ib_sar bias_gen
xdut inp inn outp outn vmid ib_gm ib_cmfb rst pd vdd vss integrator

* loads
* stand-ins: 15 DAC units of 100 fF a side while dumping, quantizer sampling 0.43 pF a side
xdac_standin_p outp vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xdac_standin_n outn vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xsar_standin_p outp vss sky130_fd_pr__cap_mim_m3_1 w=14.52 l=14.52
xsar_standin_n outn vss sky130_fd_pr__cap_mim_m3_1 w=14.52 l=14.52
* stand-in for the residue ota's bias diode
xib_sar_standin ib_sar ib_sar vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control
.control
set num_threads=1
set sqrnoise
noise v(outp, outn) vsig dec 20 10 10k 1
setplot noise2
let irn = sqrt(inoise_total) * 1e6
echo "irn_uvrms = $&irn"

* device list, as suffixes of the inoise_total vectors
set polys = ( )
set polys = ( $polys _r.xdut.xgm.xr_ref.rbody _r.xdut.xgm.xr_pbias.rbody _r.xdut.xgm.xr_pref.rbody _r.xdut.xgm.xr_pcas.rbody _r.xdut.xgm.xr_pcas_n.rbody _r.xdut.xgm.xr_fsrc.rbody )
set polys = ( $polys _r.xdut.xgm.xr_fcas.rbody _r.xdut.xgm.xr_csrc.rbody _r.xdut.xgm.xr_ccas.rbody _r.xdut.xgm.xr_csp.rbody _r.xdut.xgm.xr_kp.rbody _r.xdut.xgm.xr_pxp.rbody )
set polys = ( $polys _r.xdut.xgm.xr_shp.rbody _r.xdut.xgm.xr_mp.rbody _r.xdut.xgm.xr_csn.rbody _r.xdut.xgm.xr_kn.rbody _r.xdut.xgm.xr_pxn.rbody _r.xdut.xgm.xr_shn.rbody )
set polys = ( $polys _r.xdut.xgm.xr_mn.rbody _r.xdut.xgm.xr_s1.rbody _r.xdut.xgm.xr_s2.rbody _r.xdut.xgm.xr_s3.rbody _r.xdut.xgm.xr_s4.rbody _r.xdut.xgm.xr_s5.rbody )
set polys = ( $polys _r.xdut.xgm.xr_s6.rbody _r.xdut.xgm.xr_s7.rbody _r.xdut.xgm.xr_s8.rbody _r.xdut.xcmfb.xr_ref.rbody _r.xdut.xcmfb.xr_pcas.rbody _r.xdut.xcmfb.xr_a1.rbody )
set polys = ( $polys _r.xdut.xcmfb.xr_a2.rbody _r.xdut.xcmfb.xr_b1.rbody _r.xdut.xcmfb.xr_b2.rbody _r.xdut.xcmfb.xr_sense.rbody _r.xdut.xcmfb.xr_diode.rbody _r.xdut.xcmfb.xr_lp.rbody )
set polys = ( $polys _r.xdut.xcmfb.xr_ln.rbody )
set devices = ( $polys _rinp _rinn )
set devices = ( $devices .m.xdut.xgm.xmn_ref1.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmn_ref2.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmn_ref3.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmn_ref4.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmn_pbias1.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmn_pbias2.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices .m.xdut.xgm.xmn_pbias3.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmn_pbias4.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmp_ref1.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_ref2.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_ref3.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_ref4.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices .m.xdut.xgm.xmp_pcas.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmn_pcas.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmp_fsrc.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmn_fcas.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmp_csrc.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmn_ccas.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices .m.xdut.xgm.xmp_csp1.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_csp2.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_csp3.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_csp4.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_csp5.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_csp6.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices .m.xdut.xgm.xmp_csp7.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_inp1.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_inp2.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_inp3.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_inp4.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmn_kp1.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices .m.xdut.xgm.xmn_kp2.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmn_kp3.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmn_fp.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmp_pxp.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_pcp.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmn_shcp.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices .m.xdut.xgm.xmn_shp.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmn_mcp.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmn_mp.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmp_csn1.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_csn2.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_csn3.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices .m.xdut.xgm.xmp_csn4.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_csn5.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_csn6.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_csn7.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_inn1.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_inn2.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices .m.xdut.xgm.xmp_inn3.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_inn4.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmn_kn1.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmn_kn2.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmn_kn3.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmn_fn.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices .m.xdut.xgm.xmp_pxn.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmp_pcn.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm.xmn_shcn.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmn_shn.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmn_mcn.msky130_fd_pr__nfet_01v8 .m.xdut.xgm.xmn_mn.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices .m.xdut.xcmfb.xmn_ref1.msky130_fd_pr__nfet_01v8 .m.xdut.xcmfb.xmn_ref2.msky130_fd_pr__nfet_01v8 .m.xdut.xcmfb.xmn_taila.msky130_fd_pr__nfet_01v8 .m.xdut.xcmfb.xmn_tailb.msky130_fd_pr__nfet_01v8 .m.xdut.xcmfb.xmn_pcas.msky130_fd_pr__nfet_01v8 .m.xdut.xcmfb.xmp_pcas.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices .m.xdut.xcmfb.xmn_a1.msky130_fd_pr__nfet_01v8_lvt .m.xdut.xcmfb.xmn_a2.msky130_fd_pr__nfet_01v8_lvt .m.xdut.xcmfb.xmn_b1.msky130_fd_pr__nfet_01v8_lvt .m.xdut.xcmfb.xmn_b2.msky130_fd_pr__nfet_01v8_lvt .m.xdut.xcmfb.xmp_sense.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_diode.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices .m.xdut.xcmfb.xmp_lp1.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_lp2.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_lp3.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_lp4.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_lp5.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_lcp.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices .m.xdut.xcmfb.xmp_ln1.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_ln2.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_ln3.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_ln4.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_ln5.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_lcn.msky130_fd_pr__pfet_01v8_lvt )

* five largest contributions, in uVrms at the input
let last_value = 1
let last_index = -1
let rank = 1
while rank <= 5
  let best = -1
  let best_index = -1
  let index = 0
  foreach dev $devices
    let value = inoise_total$dev
    if (value < last_value) | ((value = last_value) & (index > last_index))
      if value > best
        let best = value
        let best_index = index
        set best_name = $dev
      end
    end
    let index = index + 1
  end
  let best_uv = sqrt(best) * 1e6
  echo "contributor $&rank: $best_name, $&best_uv uVrms"
  let last_value = best
  let last_index = best_index
  let rank = rank + 1
end

* poly resistors must make noise
let poly_sum = 0
foreach dev $polys
  let poly_sum = poly_sum + inoise_total$dev
end
let poly_uv = sqrt(poly_sum) * 1e6
echo "poly resistors together: $&poly_uv uVrms"
.endc

.end
