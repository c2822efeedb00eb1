residue path, cdac step and comparator of the nssar quantizer

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* bias generator, running, on its own supply so that power_uw counts the quantizer and its ib_sar
vvdd_bias vdd_bias 0 {vdd}
vbias_pd bias_pd 0 0
vboost boost 0 0
xbias vdd_bias vss bias_pd boost vmid ib_gm ib_cmfb ib_sar bias_gen
vib ib_sar ib 0

* sources
* integrating node: differential input around vmid, changed during the top-plate reset
einp_cm inp_cm 0 vmid 0 1
einn_cm inn_cm 0 vmid 0 1
vinp_src inp_src inp_cm pwl(0.000n 0.0005 683.594n 0.0005 684.594n 0.01 1464.844n 0.01 1465.844n -0.005 2246.094n -0.005 2247.094n -0.0075 3027.344n -0.0075 3028.344n 0.01 3808.594n 0.01 3809.594n -0.005)
vinn_src inn_src inn_cm pwl(0.000n -0.0005 683.594n -0.0005 684.594n -0.01 1464.844n -0.01 1465.844n 0.005 2246.094n 0.005 2247.094n 0.0075 3027.344n 0.0075 3028.344n -0.01 3808.594n -0.01 3809.594n 0.005)
xrinp inp_src vinp vss sky130_fd_pr__res_high_po w=2 l=2
xrinn inn_src vinn vss sky130_fd_pr__res_high_po w=2 l=2

* phase signals from the logic, 1 ns edges
vpd_src pd_src 0 pwl(0.000n {vdd} 20.000n {vdd} 21.000n 0)
xrpd pd_src pd vss sky130_fd_pr__res_high_po w=0.35 l=1
vsamp_src samp_src 0 pwl(0.000n {vdd} 195.312n {vdd} 196.312n 0 781.250n 0 782.250n {vdd} 976.562n {vdd} 977.562n 0 1562.500n 0 1563.500n {vdd} 1757.812n {vdd} 1758.812n 0 2343.750n 0 2344.750n {vdd} 2539.062n {vdd} 2540.062n 0 3125.000n 0 3126.000n {vdd} 3320.312n {vdd} 3321.312n 0 3906.250n 0 3907.250n {vdd} 4101.562n {vdd} 4102.562n 0 4687.500n 0 4688.500n {vdd})
xrsamp samp_src samp vss sky130_fd_pr__res_high_po w=0.35 l=1
vb3_src b3_src 0 pwl(0.000n {vdd} 292.969n {vdd} 293.969n 0 341.797n 0 342.797n {vdd})
xrb3 b3_src b3 vss sky130_fd_pr__res_high_po w=0.35 l=1
vb2_src b2_src 0 pwl(0.000n 0 292.969n 0 293.969n {vdd} 341.797n {vdd} 342.797n 0)
xrb2 b2_src b2 vss sky130_fd_pr__res_high_po w=0.35 l=1
vb1_src b1_src 0 pwl(0.000n 0 292.969n 0 293.969n {vdd} 341.797n {vdd} 342.797n 0)
xrb1 b1_src b1 vss sky130_fd_pr__res_high_po w=0.35 l=1
vb0_src b0_src 0 pwl(0.000n 0 244.141n 0 245.141n {vdd} 341.797n {vdd} 342.797n 0 1806.641n 0 1807.641n {vdd} 1855.469n {vdd} 1856.469n 0)
xrb0 b0_src b0 vss sky130_fd_pr__res_high_po w=0.35 l=1
vcmpclk_src cmpclk_src 0 pwl(0.000n 0 219.727n 0 220.727n {vdd} 244.141n {vdd} 245.141n 0 268.555n 0 269.555n {vdd} 292.969n {vdd} 293.969n 0 317.383n 0 318.383n {vdd} 341.797n {vdd} 342.797n 0 366.211n 0 367.211n {vdd} 390.625n {vdd} 391.625n 0 1000.977n 0 1001.977n {vdd} 1025.391n {vdd} 1026.391n 0 1049.805n 0 1050.805n {vdd} 1074.219n {vdd} 1075.219n 0 1098.633n 0 1099.633n {vdd} 1123.047n {vdd} 1124.047n 0 1147.461n 0 1148.461n {vdd} 1171.875n {vdd} 1172.875n 0 1782.227n 0 1783.227n {vdd} 1806.641n {vdd} 1807.641n 0 1831.055n 0 1832.055n {vdd} 1855.469n {vdd} 1856.469n 0 1879.883n 0 1880.883n {vdd} 1904.297n {vdd} 1905.297n 0 1928.711n 0 1929.711n {vdd} 1953.125n {vdd} 1954.125n 0 2563.477n 0 2564.477n {vdd} 2587.891n {vdd} 2588.891n 0 2612.305n 0 2613.305n {vdd} 2636.719n {vdd} 2637.719n 0 2661.133n 0 2662.133n {vdd} 2685.547n {vdd} 2686.547n 0 2709.961n 0 2710.961n {vdd} 2734.375n {vdd} 2735.375n 0 3344.727n 0 3345.727n {vdd} 3369.141n {vdd} 3370.141n 0 3393.555n 0 3394.555n {vdd} 3417.969n {vdd} 3418.969n 0 3442.383n 0 3443.383n {vdd} 3466.797n {vdd} 3467.797n 0 3491.211n 0 3492.211n {vdd} 3515.625n {vdd} 3516.625n 0 4125.977n 0 4126.977n {vdd} 4150.391n {vdd} 4151.391n 0 4174.805n 0 4175.805n {vdd} 4199.219n {vdd} 4200.219n 0 4223.633n 0 4224.633n {vdd} 4248.047n {vdd} 4249.047n 0 4272.461n 0 4273.461n {vdd} 4296.875n {vdd} 4297.875n 0)
xrcmpclk cmpclk_src cmpclk vss sky130_fd_pr__res_high_po w=0.35 l=1
vrs_src rs_src 0 pwl(0.000n 0 439.453n 0 440.453n {vdd} 537.109n {vdd} 538.109n 0 1220.703n 0 1221.703n {vdd} 1318.359n {vdd} 1319.359n 0 2001.953n 0 2002.953n {vdd} 2099.609n {vdd} 2100.609n 0 2783.203n 0 2784.203n {vdd} 2880.859n {vdd} 2881.859n 0 3564.453n 0 3565.453n {vdd} 3662.109n {vdd} 3663.109n 0 4345.703n 0 4346.703n {vdd} 4443.359n {vdd} 4444.359n 0)
xrrs rs_src rs vss sky130_fd_pr__res_high_po w=0.35 l=1
vinteg_src integ_src 0 pwl(0.000n 0 537.109n 0 538.109n {vdd} 683.594n {vdd} 684.594n 0 1318.359n 0 1319.359n {vdd} 1464.844n {vdd} 1465.844n 0 2099.609n 0 2100.609n {vdd} 2246.094n {vdd} 2247.094n 0 2880.859n 0 2881.859n {vdd} 3027.344n {vdd} 3028.344n 0 3662.109n 0 3663.109n {vdd} 3808.594n {vdd} 3809.594n 0 4443.359n 0 4444.359n {vdd} 4589.844n {vdd} 4590.844n 0)
xrinteg integ_src integ vss sky130_fd_pr__res_high_po w=0.35 l=1
vrsttop_src rsttop_src 0 pwl(0.000n 0 683.594n 0 684.594n {vdd} 781.250n {vdd} 782.250n 0 1464.844n 0 1465.844n {vdd} 1562.500n {vdd} 1563.500n 0 2246.094n 0 2247.094n {vdd} 2343.750n {vdd} 2344.750n 0 3027.344n 0 3028.344n {vdd} 3125.000n {vdd} 3126.000n 0 3808.594n 0 3809.594n {vdd} 3906.250n {vdd} 3907.250n 0 4589.844n 0 4590.844n {vdd} 4687.500n {vdd} 4688.500n 0)
xrrsttop rsttop_src rsttop vss sky130_fd_pr__res_high_po w=0.35 l=1
virst_src irst_src 0 pwl(0.000n {vdd} 781.250n {vdd} 782.250n 0)
xrirst irst_src irst vss sky130_fd_pr__res_high_po w=0.35 l=1

* DUT
xdut vinp vinn samp b3 b2 b1 b0 cmpclk rs integ rsttop irst cmp vmid ib pd vdd vss nssar

* loads
* stand-ins for the integrating node, 20.0 pF a side
xcint_standin_p vinp vss sky130_fd_pr__cap_mim_m3_1 w=99.89 l=99.89
xcint_standin_n vinn vss sky130_fd_pr__cap_mim_m3_1 w=99.89 l=99.89
* stand-in for the logic input on cmp
xcmp_load cmp vss vss vdd vdd cmp_load_y sky130_fd_sc_hd__inv_1
* stand-ins for the bias diodes of the gm cell and its common-mode loop
xib_gm_standin ib_gm ib_gm vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib_cmfb_standin ib_cmfb ib_cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start near the settled common mode, which the reset of sample 0 then holds
.nodeset v(xdut.intp)={vdd/2} v(xdut.intn)={vdd/2} v(xdut.sump)={vdd/2} v(xdut.sumn)={vdd/2}

.include netlist/nssar.spice

* control
* steps of up to 1 ns under a tight truncation-error limit read the residue gain within 0.2% of a 0.05 ns
* step at every corner, at a fifth of the cost of a fixed 0.1 ns step
.option klu
.option trtol=1
.control
set num_threads=1
save v(vdd) v(cmp) v(cmpclk) v(xdut.topp) v(xdut.topn) v(xdut.intp) v(xdut.intn) vvdd#branch vib#branch
tran 0.1n 4687.500n 0 1n
meas tran vddv find v(vdd) at=10n
let vtop = v(xdut.topp) - v(xdut.topn)
let vint = v(xdut.intp) - v(xdut.intn)
let vintcm = (v(xdut.intp) + v(xdut.intn)) / 2
let vtopcm = (v(xdut.topp) + v(xdut.topn)) / 2

* residue and integrator step, samples 4 and 5, after the common mode has settled
meas tran r4 find vtop at=3563.453n
meas tran ia4 find vint at=3661.109n
meas tran ib4 find vint at=3807.594n
meas tran r5 find vtop at=4344.703n
meas tran ia5 find vint at=4442.359n
meas tran ib5 find vint at=4588.844n
let residue_gain = ((ib4 - ia4) - (ib5 - ia5)) / (r4 - r5)
print residue_gain

* residue integrator common mode at the end of samples 2 to 5, and the top plates' level during conversion
meas tran cm2 find vintcm at=2342.750n
meas tran cm5 find vintcm at=4686.500n
meas tran topcm5 find vtopcm at=4344.703n
let residue_cm_drift_mv_per_sample = 1000 * (cm5 - cm2) / 3
let residue_cm_v = cm5
let residue_cm_offset_mv = 1000 * (cm5 - topcm5)
print residue_cm_drift_mv_per_sample residue_cm_v residue_cm_offset_mv

* one lsb, b0 set in phase 5 of sample 0, before the comparator fires
meas tran t4 find vtop at=218.727n
meas tran t5 find vtop at=267.555n
let lsb_mv = 1000 * (t4 - t5)
print lsb_mv

* decision delay, 1 mV in phase 4 of sample 0 with cmp cleared by pd
* no decision within the evaluation window prints the window, half a clock period
let cmp_delay_ns = 24.414
let tclkr = 0
let tcmpr = 0
let clkn = v(cmpclk) / vddv
let cmpn = v(cmp) / vddv
meas tran tclkr when clkn=0.5 rise=1
meas tran tcmpr when cmpn=0.5 rise=1
if tcmpr > tclkr and tcmpr < 2.441406e-07
  let cmp_delay_ns = (tcmpr - tclkr) * 1e9
end
print cmp_delay_ns

* decisions read at the rising edges
* expected 1: +1 mV, trial 1000
meas tran c1 find v(cmp) at=243.641n
let cmp_check_1 = c1 gt vddv/2
print cmp_check_1
* expected 0: +1 mV, trial 1001
meas tran c2 find v(cmp) at=292.469n
let cmp_check_2 = c2 gt vddv/2
print cmp_check_2
* expected 1: +1 mV, trial 0111
meas tran c3 find v(cmp) at=341.297n
let cmp_check_3 = c3 gt vddv/2
print cmp_check_3
* expected 1: -10 mV with +20 mV integrated residue, trial 1000
meas tran c4 find v(cmp) at=1806.141n
let cmp_check_4 = c4 gt vddv/2
print cmp_check_4
* expected 0: -10 mV with +20 mV integrated residue, trial 1001
meas tran c5 find v(cmp) at=1854.969n
let cmp_check_5 = c5 gt vddv/2
print cmp_check_5
* expected 0: -15 mV with +10 mV integrated residue, trial 1000
meas tran c6 find v(cmp) at=2587.391n
let cmp_check_6 = c6 gt vddv/2
print cmp_check_6
let cmp_failed_checks = (1 - cmp_check_1) + cmp_check_2 + (1 - cmp_check_3) + (1 - cmp_check_4) + cmp_check_5 + cmp_check_6
print cmp_failed_checks

* supply power, samples 1 to 3, with the ib_sar current drawn from the bias generator
meas tran ivdd avg i(vvdd) from=781.250n to=3125.000n
meas tran iib avg i(vib) from=781.250n to=3125.000n
let power_uw = (-ivdd + iib) * vddv * 1e6
print power_uw
.endc

.end
