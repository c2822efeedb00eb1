Input-referred noise of the front end with its loads, the feedback DAC's, the sampling's and the quantizer's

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
* stand-ins: 15 DAC units of 140 fF a side while dumping, quantizer sampling 0.43 pF a side
xdac_standin_p outp vss sky130_fd_pr__cap_mim_m3_1 w=32.27 l=32.27
xdac_standin_n outn vss sky130_fd_pr__cap_mim_m3_1 w=32.27 l=32.27
xsar_standin_p outp vss sky130_fd_pr__cap_mim_m3_1 w=14.52 l=14.52
xsar_standin_n outn vss sky130_fd_pr__cap_mim_m3_1 w=14.52 l=14.52
* stand-in for the residue ota's bias diode
vib_sar_sense ib_sar ib_sar_d 0
xib_sar_standin ib_sar_d ib_sar_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the loop holds the node's differential level, which a mismatch offset would otherwise drive to a rail;
* this conductance does it at DC alone, through a pole far below 10 Hz
ehold_sense hold_sense 0 outp outn 1
rhold hold_sense hold_slow 1e9
chold hold_slow 0 1
ghold outp outn hold_slow 0 1u

* one DAC unit, its plates dumping onto vmid
vup_src up_src 0 {vdd}
vupb_src upb_src 0 0
vdn_src dn_src 0 0
vdnb_src dnb_src 0 {vdd}
vdump_src dump_src 0 0
vdumpb_src dumpb_src 0 {vdd}
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k
rdump dump_src dump 1k
rdumpb dumpb_src dumpb 1k
xunit vmid vmid up upb dn dnb dump dumpb vdd vss dac_unit
* plate capacitance probes, at zero except in their own ac run
iplatep vss xunit.platep dc 0 ac 0
iplaten vss xunit.platen dc 0 ac 0

* quantizer, held in one state of the sample at a time
* its input, mid level and bias are noiseless copies, so that .noise at its nodes holds its own devices alone
eqin qin 0 vmid 0 1
eqmid qmid 0 vmid 0 1
fqib 0 qib vib_sar_sense 1
vqsamp_src qsamp_src 0 0
vqrs_src qrs_src 0 0
vqinteg_src qinteg_src 0 0
vqlow qlow 0 0
vqhigh qhigh 0 {vdd}
rqsamp qsamp_src qsamp 1k
rqrs qrs_src qrs 1k
rqinteg qinteg_src qinteg 1k
xq qin qin qsamp qhigh qlow qlow qlow qlow qrs qinteg qlow qlow qcmp qmid qib qlow vdd vss nssar
* 1 TOhm holds the floating plates and the residue integrator at their levels for the operating point;
* their own noise above 1 kHz is under 0.1% of the kT/C that they bleed
rqtopp xq.topp qmid 1e12
rqtopn xq.topn qmid 1e12
rqrsp xq.xcdac.rsp qmid 1e12
rqrsn xq.xcdac.rsn qmid 1e12
rqintp xq.intp xq.sump 1e12
rqintn xq.intn xq.sumn 1e12
* capacitance probes, at zero except in their own ac run
iqtop vss xq.topp dc 0 ac 0
iqrs xq.xcdac.rsn xq.xcdac.rsp dc 0 ac 0
iqint xq.sumn xq.sump dc 0 ac 0
.include netlist/nssar.spice

* kT at the corner's temperature, in zJ
bkt kt 0 v = 1.380649e-2 * (temper + 273.15)
rkt kt 0 1meg

* control
.control
set num_threads=1
set sqrnoise
let vsupply = @vvdd[dc]

* front end
noise v(outp, outn) vsig dec 20 10 10k 1
setplot noise1
let density_nv = sqrt(inoise_spectrum) * 1e9
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt density_nv
setplot noise2
let irn_front = sqrt(inoise_total)
set irn_front = "$&irn_front"

* devices by block, as suffixes of the inoise_total vectors
* the drawn core is left out, since its extracted devices are renumbered
set bias_polys = ( )
set bias_polys = ( $bias_polys _r.xdut.xgm_bias.xr_ref.rbody _r.xdut.xgm_bias.xr_pbias.rbody _r.xdut.xgm_bias.xr_pref.rbody _r.xdut.xgm_bias.xr_pcas.rbody _r.xdut.xgm_bias.xr_pcas_n.rbody _r.xdut.xgm_bias.xr_fsrc.rbody )
set bias_polys = ( $bias_polys _r.xdut.xgm_bias.xr_fcas.rbody _r.xdut.xgm_bias.xr_csrc.rbody _r.xdut.xgm_bias.xr_ccas.rbody )
set bias = ( $bias_polys )
set bias = ( $bias .m.xdut.xgm_bias.xmn_ref1.msky130_fd_pr__nfet_01v8 .m.xdut.xgm_bias.xmn_ref2.msky130_fd_pr__nfet_01v8 .m.xdut.xgm_bias.xmn_ref3.msky130_fd_pr__nfet_01v8 .m.xdut.xgm_bias.xmn_ref4.msky130_fd_pr__nfet_01v8 .m.xdut.xgm_bias.xmn_pbias1.msky130_fd_pr__nfet_01v8 .m.xdut.xgm_bias.xmn_pbias2.msky130_fd_pr__nfet_01v8 )
set bias = ( $bias .m.xdut.xgm_bias.xmn_pbias3.msky130_fd_pr__nfet_01v8 .m.xdut.xgm_bias.xmn_pbias4.msky130_fd_pr__nfet_01v8 .m.xdut.xgm_bias.xmp_ref1.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm_bias.xmp_ref2.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm_bias.xmp_ref3.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm_bias.xmp_ref4.msky130_fd_pr__pfet_01v8_lvt )
set bias = ( $bias .m.xdut.xgm_bias.xmp_pcas.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm_bias.xmn_pcas.msky130_fd_pr__nfet_01v8 .m.xdut.xgm_bias.xmp_fsrc.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm_bias.xmn_fcas.msky130_fd_pr__nfet_01v8 .m.xdut.xgm_bias.xmp_csrc.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xgm_bias.xmn_ccas.msky130_fd_pr__nfet_01v8 )
set cmfb_polys = ( )
set cmfb_polys = ( $cmfb_polys _r.xdut.xcmfb.xr_ref.rbody _r.xdut.xcmfb.xr_pcas.rbody _r.xdut.xcmfb.xr_a1.rbody _r.xdut.xcmfb.xr_a2.rbody _r.xdut.xcmfb.xr_b1.rbody _r.xdut.xcmfb.xr_b2.rbody )
set cmfb_polys = ( $cmfb_polys _r.xdut.xcmfb.xr_sense.rbody _r.xdut.xcmfb.xr_diode.rbody _r.xdut.xcmfb.xr_probe.rbody _r.xdut.xcmfb.xr_lp.rbody _r.xdut.xcmfb.xr_ln.rbody )
set cmfb = ( $cmfb_polys )
set cmfb = ( $cmfb .m.xdut.xcmfb.xmn_ref1.msky130_fd_pr__nfet_01v8 .m.xdut.xcmfb.xmn_ref2.msky130_fd_pr__nfet_01v8 .m.xdut.xcmfb.xmn_taila.msky130_fd_pr__nfet_01v8 .m.xdut.xcmfb.xmn_tailb.msky130_fd_pr__nfet_01v8 .m.xdut.xcmfb.xmn_pcas.msky130_fd_pr__nfet_01v8 .m.xdut.xcmfb.xmp_pcas.msky130_fd_pr__pfet_01v8_lvt )
set cmfb = ( $cmfb .m.xdut.xcmfb.xmn_a1.msky130_fd_pr__nfet_01v8_lvt .m.xdut.xcmfb.xmn_a2.msky130_fd_pr__nfet_01v8_lvt .m.xdut.xcmfb.xmn_b1.msky130_fd_pr__nfet_01v8_lvt .m.xdut.xcmfb.xmn_b2.msky130_fd_pr__nfet_01v8_lvt .m.xdut.xcmfb.xmp_sense.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_diode.msky130_fd_pr__pfet_01v8_lvt )
set cmfb = ( $cmfb .m.xdut.xcmfb.xmp_lp1.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_lp2.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_lp3.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_lp4.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_lp5.msky130_fd_pr__pfet_01v8_lvt )
set cmfb = ( $cmfb .m.xdut.xcmfb.xmp_lp6.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_lp7.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_lcp.msky130_fd_pr__pfet_01v8_lvt )
set cmfb = ( $cmfb .m.xdut.xcmfb.xmp_ln1.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_ln2.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_ln3.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_ln4.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_ln5.msky130_fd_pr__pfet_01v8_lvt )
set cmfb = ( $cmfb .m.xdut.xcmfb.xmp_ln6.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_ln7.msky130_fd_pr__pfet_01v8_lvt .m.xdut.xcmfb.xmp_lcn.msky130_fd_pr__pfet_01v8_lvt )
set sources = ( _rinp _rinn )
set polys = ( $bias_polys $cmfb_polys )
set devices = ( $bias $cmfb $sources )

* five largest named contributions, in uVrms at the input
let count = 0
foreach dev $devices
  let count = count + 1
end
let values = vector(count)
let index = 0
foreach dev $devices
  let values[index] = inoise_total$dev
  let index = index + 1
end
let rank = 1
while rank <= 5
  let best = -1
  let best_index = 0
  let index = 0
  while index < count
    if values[index] > best
      let best = values[index]
      let best_index = index
    end
    let index = index + 1
  end
  let best_uv = sqrt(best) * 1e6
  let position = best_index + 1
  set best_name = $devices[$&position]
  echo "contributor $&rank: $best_name, $&best_uv uVrms"
  let values[best_index] = -1
  let rank = rank + 1
end

* contributions by block, the core as the remainder
let bias_sum = 0
foreach dev $bias
  let bias_sum = bias_sum + inoise_total$dev
end
let cmfb_sum = 0
foreach dev $cmfb
  let cmfb_sum = cmfb_sum + inoise_total$dev
end
let sources_sum = 0
foreach dev $sources
  let sources_sum = sources_sum + inoise_total$dev
end
let core_sum = inoise_total - bias_sum - cmfb_sum - sources_sum
let bias_uv = sqrt(bias_sum) * 1e6
let cmfb_uv = sqrt(cmfb_sum) * 1e6
let sources_uv = sqrt(sources_sum) * 1e6
let core_uv = sqrt(core_sum) * 1e6
echo "block gm_core: $&core_uv uVrms"
echo "block gm_bias: $&bias_uv uVrms"
echo "block cmfb: $&cmfb_uv uVrms"
echo "source resistors: $&sources_uv uVrms"

* poly resistors must make noise
let poly_sum = 0
foreach dev $polys
  let poly_sum = poly_sum + inoise_total$dev
end
let poly_uv = sqrt(poly_sum) * 1e6
echo "poly resistors of gm_bias and cmfb together: $&poly_uv uVrms"

* feedback DAC, plate noise and capacitance in the precharge state
noise v(xunit.platep) vsig dec 10 1k 100g 1
set vsq_pre_p = "$&onoise_total"
noise v(xunit.platen) vsig dec 10 1k 100g 1
set vsq_pre_n = "$&onoise_total"
alter iplatep acmag=1
ac lin 1 10meg 10meg
let cplate_p = imag(1 / v(xunit.platep)) / (2 * pi * 10e6)
set cplate_p = "$&cplate_p"
alter iplatep acmag=0
alter iplaten acmag=1
ac lin 1 10meg 10meg
let cplate_n = imag(1 / v(xunit.platen)) / (2 * pi * 10e6)
set cplate_n = "$&cplate_n"
alter iplaten acmag=0

* feedback DAC, dump state
alter vup_src dc=0
alter vupb_src dc=$&vsupply
alter vdump_src dc=$&vsupply
alter vdumpb_src dc=0
noise v(xunit.platep, vmid) vsig dec 10 1k 100g 1
set vsq_dump_p = "$&onoise_total"
noise v(xunit.platen, vmid) vsig dec 10 1k 100g 1
set vsq_dump_n = "$&onoise_total"

* quantizer: top plates' capacitance a side, residue capacitor and residue integrator, differential
alter iqtop acmag=1
ac lin 1 10meg 10meg
let ctop = imag(1 / v(xq.topp)) / (2 * pi * 10e6)
set ctop = "$&ctop"
alter iqtop acmag=0
alter iqrs acmag=1
ac lin 1 10meg 10meg
let crs = imag(1 / v(xq.xcdac.rsp, xq.xcdac.rsn)) / (2 * pi * 10e6)
set crs = "$&crs"
alter iqrs acmag=0
alter iqint acmag=1
ac lin 1 100k 100k
let cint_sar = abs(imag(1 / v(xq.intp, xq.intn))) / (2 * pi * 100e3)
set cint_sar = "$&cint_sar"
alter iqint acmag=0

* quantizer, noise frozen as each switch opens
* the top plates' sample adds to the decisions and the residue alike, the residue capacitor's reaches the
* residue integrator scaled by crs / cint_sar, and the charge that the residue capacitor keeps as the
* integrate switches open is missing from the integrator and is shared into the next sample's residue;
* the residue integrator's own noise while it holds adds to the decisions alone, so the residue shapes it
alter vqsamp_src dc=$&vsupply
noise v(xq.topp, xq.topn) vsig dec 10 1k 100g 1
set vsq_top = "$&onoise_total"
alter vqsamp_src dc=0
alter vqrs_src dc=$&vsupply
noise v(xq.xcdac.rsp, xq.xcdac.rsn) vsig dec 10 1k 100g 1
set vsq_share = "$&onoise_total"
alter vqrs_src dc=0
alter vqinteg_src dc=$&vsupply
noise v(xq.xcdac.rsp, xq.xcdac.rsn) vsig dec 10 1k 100g 1
set vsq_integ = "$&onoise_total"
alter vqinteg_src dc=0
noise v(xq.intp, xq.intn) vsig dec 10 1k 100g 1
set vsq_hold = "$&onoise_total"

* Gm, with the integrating node shorted by the reset switch
alter vrst_src dc=$&vsupply
tf v(outp, outn) vsig
let gm = transfer_function / "output_impedance_at_v(outp,outn)"
set gm = "$&gm"
op
let kt = v(kt) * 1e-21

* sampled noise referred to the input
* each side carries Gm T v of signal charge and its own noise, so the differential count divides the
* summed charge variance of both sides by four; 15 units a side, each precharged and dumped once a sample
let tsample = 781.25e-9
let osr = 64
let units = 15
let csample = 0.43e-12
let qsq_dac = units * ($cplate_p^2 * ($vsq_pre_p + $vsq_dump_p) + $cplate_n^2 * ($vsq_pre_n + $vsq_dump_n))
let irn_dac = sqrt(qsq_dac / 4) / ($gm * tsample) / sqrt(osr)
let irn_samp = sqrt(2 * 2 * kt * csample / 4) / ($gm * tsample) / sqrt(osr)

* quantizer's noise referred to the input
* an error at the decision returns through the leaky outer loop as (c_dac + c_top) / (2 Gm T) of input a sample;
* the integrate part is taken in band, where the next sample's sharing returns all but ctop / 2 / (ctop / 2 + crs) of it
let cdac = units * ($cplate_p + $cplate_n) / 2
let quant_top = sqrt($vsq_top)
let quant_share = sqrt($vsq_share) * $crs / $cint_sar
let quant_kept = sqrt($vsq_integ) * $crs / $cint_sar
let quant_carry = $crs / ($ctop / 2 + $crs)
let quant_integ = quant_kept * (1 - quant_carry)
let sigma_q = sqrt(quant_top^2 + quant_share^2 + quant_integ^2)
let irn_quant = sigma_q * (cdac + $ctop) / (2 * $gm * tsample) / sqrt(osr)

* results
let gm_us = $gm * 1e6
let cplate_ff = ($cplate_p + $cplate_n) / 2 * 1e15
let irn_front_uvrms = $irn_front * 1e6
let irn_dac_uvrms = irn_dac * 1e6
let irn_samp_uvrms = irn_samp * 1e6
let ctop_ff = $ctop * 1e15
let crs_ff = $crs * 1e15
let cint_sar_ff = $cint_sar * 1e15
let quant_top_uv = quant_top * 1e6
let quant_share_uv = quant_share * 1e6
let quant_integ_uv = quant_integ * 1e6
let quant_kept_uv = quant_kept * 1e6
let quant_hold_uv = sqrt($vsq_hold) * 1e6
let irn_quant_uvrms = irn_quant * 1e6
let irn_uvrms = sqrt($irn_front^2 + irn_dac^2 + irn_samp^2 + irn_quant^2) * 1e6
print gm_us cplate_ff ctop_ff crs_ff cint_sar_ff quant_top_uv quant_share_uv quant_integ_uv quant_kept_uv quant_carry quant_hold_uv
print irn_front_uvrms irn_dac_uvrms irn_samp_uvrms irn_quant_uvrms irn_uvrms
.endc

.end
