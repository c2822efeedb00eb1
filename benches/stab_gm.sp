gain-boosting loops of the gm cell, loop gain by voltage and current injection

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
* stand-ins: 15 DAC units of 140 fF a side while dumping, quantizer sampling 0.43 pF a side
xdac_standin_p outp vss sky130_fd_pr__cap_mim_m3_1 w=32.27 l=32.27
xdac_standin_n outn vss sky130_fd_pr__cap_mim_m3_1 w=32.27 l=32.27
xsar_standin_p outp vss sky130_fd_pr__cap_mim_m3_1 w=14.52 l=14.52
xsar_standin_n outn vss sky130_fd_pr__cap_mim_m3_1 w=14.52 l=14.52
* stand-in for the residue ota's bias diode
xib_sar_standin ib_sar ib_sar vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop breaks at the shunt gate of each half, across the poly link
* the link needs no opening: it carries no current under current injection and only circulates
* current through the source under voltage injection, and extracted devices cannot be named
vinjp xdut.xgm.gp xdut.xgm.xp dc 0 ac 0
iinjp 0 xdut.xgm.xp dc 0 ac 0
vinjn xdut.xgm.gn xdut.xgm.xn dc 0 ac 0
iinjn 0 xdut.xgm.xn dc 0 ac 0

* options
* KLU gives the same loop gain as Sparse at less cost
.option klu

* control
.control
set num_threads=1
save xdut.xgm.xp xdut.xgm.gp xdut.xgm.xn xdut.xgm.gn vinjp#branch vinjn#branch

* half p: voltage, then current injection
alter vinjp acmag=1
ac dec 40 1k 1g
alter vinjp acmag=0
alter iinjp acmag=1
ac dec 40 1k 1g
alter iinjp acmag=0

* half n
alter vinjn acmag=1
ac dec 40 1k 1g
alter vinjn acmag=0
alter iinjn acmag=1
ac dec 40 1k 1g

setplot ac4
let tv_p = -ac1.v(xdut.xgm.xp) / ac1.v(xdut.xgm.gp)
let il_p = -ac2.i(vinjp)
let ti_p = (1 - il_p) / il_p
let t_p = (tv_p * ti_p - 1) / (tv_p + ti_p + 2)
let tv_n = -ac3.v(xdut.xgm.xn) / ac3.v(xdut.xgm.gn)
let il_n = -ac4.i(vinjn)
let ti_n = (1 - il_n) / il_n
let t_n = (tv_n * ti_n - 1) / (tv_n + ti_n + 2)
let db_p = db(t_p)
meas ac a0_db find db_p at=1k
print a0_db
wrdata loop_gain.txt t_p t_n
.endc

.end
