quantizer's cdac bit steps on the floating top plates, the comparator's offset and its residue pair's weight

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* bias generator, running from the operating point
vbias_pd bias_pd 0 0
vboost boost 0 0
xbias vdd vss bias_pd boost vmid ib_gm ib_cmfb ib_sar bias_gen
vib ib_sar ib 0
xib_gm_standin ib_gm ib_gm vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib_cmfb_standin ib_cmfb ib_cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating node: zero while the steps are taken, -30 mV for the first residue, a differential ramp
* from -96 to +96 mV at 2.9 mV a comparator period, +60 mV for the second residue, and the same ramp again
* the ramps cover a comparator offset and a residue integrator offset of up to 30 mV each with both residues
* the second ramp starts a whole number of comparator periods after the first, so both see the same levels
einp_cm inp_cm 0 vmid 0 1
einn_cm inn_cm 0 vmid 0 1
vinp_src inp_src inp_cm pwl(0 0 400n 0 401n -15m 700n -15m 720n -48m 4000n 48m 4010n 30m 4290n 30m 4310n -48m 4333.281n -48m 7613.281n 48m)
vinn_src inn_src inn_cm pwl(0 0 400n 0 401n 15m 700n 15m 720n 48m 4000n -48m 4010n -30m 4290n -30m 4310n 48m 4333.281n 48m 7613.281n -48m)
rinp inp_src vinp 2k
rinn inn_src vinn 2k

* logic: top plates sampled, released at 100 ns; bits 0, 1, 2 set and bit 3 cleared one by one; sampling again
* from 400 ns with the bits at 1000, so that the top plates hold the node
* each residue is sampled, shared and integrated with the phase lengths of the logic; the integrator is
* released from reset before the first
vpd pd 0 0
virst irst 0 pwl(0 {vdd} 410n {vdd} 411n 0)
vrs rs 0 pwl(0 0 440n 0 441n {vdd} 537n {vdd} 538n 0 4040n 0 4041n {vdd} 4137n {vdd} 4138n 0)
vinteg integ 0 pwl(0 0 540n 0 541n {vdd} 686n {vdd} 687n 0 4140n 0 4141n {vdd} 4286n {vdd} 4287n 0)
vrsttop rsttop 0 0
vsamp samp 0 pwl(0 {vdd} 100n {vdd} 101n 0 400n 0 401n {vdd} 430n {vdd} 431n 0 690n 0 691n {vdd} 4030n {vdd} 4031n 0 4290n 0 4291n {vdd})
vb0 b0 0 pwl(0 0 150n 0 151n {vdd} 400n {vdd} 401n 0)
vb1 b1 0 pwl(0 0 200n 0 201n {vdd} 400n {vdd} 401n 0)
vb2 b2 0 pwl(0 0 250n 0 251n {vdd} 400n {vdd} 401n 0)
vb3 b3 0 pwl(0 {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd})
* comparator clock during the ramps alone, as the logic stops it while a residue is shared and integrated
vclkrun clkrun 0 pulse(0 {vdd} 744.414n 1n 1n 23.414n 48.828125n)
vclkgate clkgate 0 pwl(0 0 710n 0 711n {vdd} 4000n {vdd} 4001n 0 4340n 0 4341n {vdd})
bcmpclk cmpclk 0 v = v(clkrun) * v(clkgate) / v(vdd)

* DUT
xdut vinp vinn samp b3 b2 b1 b0 cmpclk rs integ rsttop irst cmp vmid ib pd vdd vss nssar
xcmp_load cmp vss vss vdd vdd cmp_load sky130_fd_sc_hd__inv_1

.include netlist/nssar.spice

.option klu
.control
set num_threads=1
save v(xdut.topp) v(xdut.topn) v(xdut.intp) v(xdut.intn) v(cmp) v(inp_src) v(inn_src) v(vdd)
tran 0.5n 7613.281n
let vtop = v(xdut.topp) - v(xdut.topn)
let vin = v(inp_src) - v(inn_src)
let vint = v(xdut.intp) - v(xdut.intn)
meas tran top_a find vtop at=145n
meas tran top_b find vtop at=195n
meas tran top_c find vtop at=245n
meas tran top_d find vtop at=295n
meas tran top_e find vtop at=345n
let step0_mv = 1000 * (top_a - top_b)
let step1_mv = 1000 * (top_b - top_c)
let step2_mv = 1000 * (top_c - top_d)
let step3_mv = 1000 * (top_e - top_d)
print step3_mv step2_mv step1_mv step0_mv

* on each ramp the trip is halfway between the levels of the last decision of 0 and the first of 1,
* with the integrated residue read 5 ns before that decision, clear of the comparator's kickback
let period = 48.828125n
let first_edge = 744.914n
let cmpn = v(cmp) / v(vdd)
meas tran flip_a when cmpn=0.5 rise=1 from=744n
meas tran flip_b when cmpn=0.5 rise=1 from=4357n
let edge_a = first_edge + period * floor((flip_a - first_edge) / period)
let edge_b = first_edge + period * floor((flip_b - first_edge) / period)
let before_a = edge_a - period
let before_b = edge_b - period
let quiet_a = edge_a - 5n
let quiet_b = edge_b - 5n
meas tran vin_a find vin at=$&edge_a
meas tran vin_a0 find vin at=$&before_a
meas tran vin_b find vin at=$&edge_b
meas tran vin_b0 find vin at=$&before_b
meas tran int_a find vint at=$&quiet_a
meas tran int_b find vint at=$&quiet_b
let trip_a = (vin_a + vin_a0) / 2
let trip_b = (vin_b + vin_b0) / 2

* the decision is v + weight * s + offset >= trial, so the trip moves by -weight for each volt of s
* a ramp whose first decision is already 1, or that never decides 1, has no trip on it and prints no figure
if edge_a > first_edge and edge_a < 4000n and edge_b > 4400n and edge_b < 7613n
  let residue_weight = -(trip_b - trip_a) / (int_b - int_a)
  let offset_mv = -1000 * (trip_a + residue_weight * int_a)
  print residue_weight offset_mv
else
  echo no trip on a ramp
end
.endc
.end
