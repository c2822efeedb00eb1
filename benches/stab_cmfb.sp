common-mode loop of the integrator, loop gain by voltage and current injection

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
rinp cm inp 10k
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

* voltage, then current injection
alter vinj acmag=1
ac dec 40 100 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 100 1g

let tv = -ac1.v(xdut.xcmfb.vload) / ac1.v(xdut.xcmfb.vgate)
let il = -ac2.i(vinj)
let ti = (1 - il) / il
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
meas ac a0_db find tdb at=100
print a0_db
wrdata loop_gain.txt t
.endc

.end
