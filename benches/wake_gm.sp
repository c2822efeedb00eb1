Gm cell wake-up from power-down, settling of its source nodes, shunt gates and bias levels before release

* parameters
* boost and reset counts as in eupnix_ctrl, counted from pd falling
.param vcm=0.5
.param tsample=781.25n trelease=100n
.param boost_samples=4 reset_samples=12 samples=24
.param tboost={trelease + boost_samples*tsample}
.param trst={trelease + reset_samples*tsample}
.param tstop={trelease + samples*tsample}
.csparam trelease={trelease}
.csparam trst={trst}
.csparam tstop={tstop}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* control lines of the device under test
vpd_src pd_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 2n} 0)
vboost_src boost_src 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vdd} {tboost} {vdd} {tboost + 2n} 0)
vrst_src rst_src 0 pwl(0 {vdd} {trst} {vdd} {trst + 2n} 0)
rpd pd_src pd 1k
rboost boost_src boost 1k
rrst rst_src rst 1k

* control lines of the reference copy
* final values come from a second copy held active with its integrator in reset, so that a slow tail past the record's end cannot hide
vref_low_src ref_low_src 0 0
vref_high_src ref_high_src 0 {vdd}
rref_pd ref_low_src ref_pd 1k
rref_boost ref_low_src ref_boost 1k
rref_rst ref_high_src ref_rst 1k

* sources
* sensor at zero differential input, 10 kOhm in each leg; only a zero input holds an integrator with no loop around it
vcm cm 0 {vcm}
rinp cm inp 10k
rinn cm inn 10k
rref_inp cm ref_inp 10k
rref_inn cm ref_inn 10k

* DUT and its reference copy
.include netlist/integrator.spice
xbias vdd vss pd boost vmid ib_gm ib_cmfb ib_sar bias_gen
xdut inp inn outp outn vmid ib_gm ib_cmfb rst pd vdd vss integrator
xref_bias vdd vss ref_pd ref_boost ref_vmid ref_ib_gm ref_ib_cmfb ref_ib_sar bias_gen
xref ref_inp ref_inn ref_outp ref_outn ref_vmid ref_ib_gm ref_ib_cmfb ref_rst ref_pd vdd vss integrator
* the reference copy's operating point must not rely on the start-up path
.nodeset v(xref_bias.vn)=0.45 v(xref_bias.vp)={vdd - 0.75}

* loads
* stand-ins: 15 DAC units of 140 fF a side while dumping, quantizer sampling 0.43 pF a side
.subckt integrator_loads outp outn ib_sar vss
xdac_standin_p outp vss sky130_fd_pr__cap_mim_m3_1 w=32.27 l=32.27
xdac_standin_n outn vss sky130_fd_pr__cap_mim_m3_1 w=32.27 l=32.27
xsar_standin_p outp vss sky130_fd_pr__cap_mim_m3_1 w=14.52 l=14.52
xsar_standin_n outn vss sky130_fd_pr__cap_mim_m3_1 w=14.52 l=14.52
* stand-in for the residue ota's bias diode
xib_sar_standin ib_sar ib_sar vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends integrator_loads
xloads outp outn ib_sar vss integrator_loads
xref_loads ref_outp ref_outn ref_ib_sar vss integrator_loads

* options
.option klu

* control
.control
set num_threads=1
set nodes = ( xgm.sp xgm.sn xgm.xp xgm.xn vbp vcn vbc vpc )
save v(xref_bias.st) v(ref_ib_gm)
foreach node $nodes
  save v(xdut.$node) v(xref.$node)
end
tran 5n $&tstop 0 10n

* the reference copy must run at its active point for the whole record
let active = 0
let active = (vecmax(v(xref_bias.st)) lt 0.1) and (vecmin(v(ref_ib_gm)) gt 0.2)

let trelease = $&trelease
let trst = $&trst
let tstop = $&tstop
let release_error_pct = 0
let settle_us = 0
let end_error_pct = 0
let outside_at_end = 0
let measured = 0
foreach node $nodes
  unlet final
  unlet error
  let final = mean(v(xref.$node))
  let error = 100 * (v(xdut.$node) - final) / final
  let node_release_pct = 1e3
  meas tran node_release_pct find error at=$&trst
  let node_release_pct = abs(node_release_pct)
  let last_outside = vecmax((abs(error) gt 2) * time)
  let settle = 1e6 * (last_outside - trelease)
  if last_outside ge tstop - 20n
    let outside_at_end = 1
  end
  let at_end = abs(error[length(error) - 1])
  echo "node $node: $&node_release_pct % at release, within 2 % from $&settle us"
  if node_release_pct gt release_error_pct
    let release_error_pct = node_release_pct
  end
  if settle gt settle_us
    let settle_us = settle
  end
  if at_end gt end_error_pct
    let end_error_pct = at_end
  end
  let measured = measured + 1
end

* a failed run, a node outside the band at the record's end, or an inactive reference prints the record's length
if (active eq 0) or (outside_at_end eq 1) or (measured lt 8)
  let settle_us = 1e6 * (tstop - trelease)
end
if (active eq 0) or (measured lt 8)
  let release_error_pct = 100
end
let release_us = 1e6 * (trst - trelease)
print release_us release_error_pct settle_us end_error_pct
.endc

.end
