quantizer's cdac bit steps on the floating top plates and the comparator's offset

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

* integrating node: zero while the steps are taken, then a differential ramp from -48 to +48 mV, 1.4 mV a comparator period
einp_cm inp_cm 0 vmid 0 1
einn_cm inn_cm 0 vmid 0 1
vinp_src inp_src inp_cm pwl(0 0 420n -24m 3700n 24m)
vinn_src inn_src inn_cm pwl(0 0 420n 24m 3700n -24m)
rinp inp_src vinp 2k
rinn inn_src vinn 2k

* logic: top plates sampled, released at 100 ns; bits 0, 1, 2 set and bit 3 cleared one by one; sampling again from 400 ns
vpd pd 0 0
virst irst 0 {vdd}
vrs rs 0 0
vinteg integ 0 0
vrsttop rsttop 0 0
vsamp samp 0 pwl(0 {vdd} 100n {vdd} 101n 0 400n 0 401n {vdd})
vb0 b0 0 pwl(0 0 150n 0 151n {vdd} 400n {vdd} 401n 0)
vb1 b1 0 pwl(0 0 200n 0 201n {vdd} 400n {vdd} 401n 0)
vb2 b2 0 pwl(0 0 250n 0 251n {vdd} 400n {vdd} 401n 0)
vb3 b3 0 pwl(0 {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd})
vcmpclk cmpclk 0 pulse(0 {vdd} 444.414n 1n 1n 23.414n 48.828125n)

* DUT
xdut vinp vinn samp b3 b2 b1 b0 cmpclk rs integ rsttop irst cmp vmid ib pd vdd vss nssar
xcmp_load cmp vss vss vdd vdd cmp_load sky130_fd_sc_hd__inv_1

.include netlist/nssar.spice

.option klu
.control
set num_threads=1
save v(xdut.topp) v(xdut.topn) v(cmp) v(inp_src) v(inn_src) v(vdd)
tran 0.5n 3700n
let vtop = v(xdut.topp) - v(xdut.topn)
let vin = v(inp_src) - v(inn_src)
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

* the first decision of 1 on the ramp; the ramp never crossing prints no offset
let cmpn = v(cmp) / v(vdd)
meas tran flip when cmpn=0.5 rise=1 from=430n
let flip_at = flip - 5n
meas tran vin_flip find vin at=flip_at
let offset_mv = -1000 * vin_flip
print offset_mv
.endc
.end
