common-mode loop of the integrator, loop gain by voltage and current injection in each load state of a sample

* parameters
.param vcm=0.5
* stand-ins: one dac unit's c_u,eff and their count, the quantizer's top plates while sampling,
* and the detached dump gates', sampling switches' and wires' junctions that stay on the node
.param c_unit=140f dac_units=15 c_top=0.43p c_detached=0.1p
.func mim_side(c) {(sqrt(0.5776 + 8e15 * c) - 0.76) / 4}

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
rinp cm inp 10k
rinn cm inn 10k

* DUT
.include netlist/integrator.spice
xbias vdd vss pd boost vmid ib_gm ib_cmfb ib_sar bias_gen
xdut inp inn outp outn vmid ib_gm ib_cmfb rst pd vdd vss integrator

* loads
* mim sides are for the kit's typical 2 fF/um^2 and 0.19 fF/um, so the stand-ins follow the capacitor corners
xdac_standin_p dacp vss sky130_fd_pr__cap_mim_m3_1 w={mim_side(dac_units * c_unit)} l={mim_side(dac_units * c_unit)}
xdac_standin_n dacn vss sky130_fd_pr__cap_mim_m3_1 w={mim_side(dac_units * c_unit)} l={mim_side(dac_units * c_unit)}
xtop_standin_p topp vss sky130_fd_pr__cap_mim_m3_1 w={mim_side(c_top)} l={mim_side(c_top)}
xtop_standin_n topn vss sky130_fd_pr__cap_mim_m3_1 w={mim_side(c_top)} l={mim_side(c_top)}
cdetached_p outp vss {c_detached}
cdetached_n outn vss {c_detached}
* links set by each state, 1 Ohm attached and 1e15 Ohm detached
rdump_p outp dacp 1e15
rdump_n outn dacn 1e15
rsamp_p outp topp 1e15
rsamp_n outn topn 1e15
* stand-in for the residue ota's bias diode
xib_sar_standin ib_sar ib_sar vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop break at the load gates, in series with the opened poly link
vinj xdut.xcmfb.vgate xdut.xcmfb.vload dc 0 ac 0
iinj 0 xdut.xcmfb.vload dc 0 ac 0

* options
* KLU gives the same loop gain as Sparse at less cost
.option klu

* control
.control
set num_threads=1
save xdut.xcmfb.vload xdut.xcmfb.vgate vinj#branch
alter @r.xdut.xcmfb.xr_probe.rbody[resistance]=1e15

* load states of the 16 periods: samp in 0 to 3, dump in 15 and 0
* alone in 4 to 14, samp in 1 to 3, dump in 15, both in 0
set states = ( alone samp dump samp_dump )
compose dump_link values 1e15 1e15 1 1
compose samp_link values 1e15 1 1e15 1
echo $states > loop_states.txt
let index = 0

foreach state $states
  alter rdump_p = const.dump_link[const.index]
  alter rdump_n = const.dump_link[const.index]
  alter rsamp_p = const.samp_link[const.index]
  alter rsamp_n = const.samp_link[const.index]

  * voltage, then current injection
  alter iinj acmag=0
  alter vinj acmag=1
  ac dec 40 100 1g
  set voltage_plot = $curplot
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 100 1g

  let tv = -{$voltage_plot}.v(xdut.xcmfb.vload) / {$voltage_plot}.v(xdut.xcmfb.vgate)
  let il = -i(vinj)
  let ti = (1 - il) / il
  let t = (tv * ti - 1) / (tv + ti + 2)
  wrdata loop_gain_{$state}.txt t
  let const.index = const.index + 1
end

let tdb = db(t)
meas ac a0_db find tdb at=100
print a0_db
.endc

.end
