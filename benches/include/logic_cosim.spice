.subckt logic_cosim clk pd cmp samp b3 b2 b1 b0 cmpclk rs integ rsttop irst boost dump
+ up15 up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+ code3 code2 code1 code0 valid ready vdd vss

* clk arrives as a digital node; pd and cmp at half the supply
aread [pd cmp] [d_pd d_cmp] read_bridge
.model read_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* control logic, built from rtl/ by make logic
actrl [clk d_pd d_cmp]
+ [d_samp d_b3 d_b2 d_b1 d_b0 d_cmpclk d_rs d_integ d_rsttop d_irst d_boost d_dump
+ d_up15 d_up14 d_up13 d_up12 d_up11 d_up10 d_up9 d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1
+ d_dn15 d_dn14 d_dn13 d_dn12 d_dn11 d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1
+ d_code3 d_code2 d_code1 d_code0 d_valid d_ready] null control
.model control d_cosim simulation="$ROOT/build/logic/eupnix_ctrl.so"

* outputs with the edges of a kit gate
adrive [d_samp d_b3 d_b2 d_b1 d_b0 d_cmpclk d_rs d_integ d_rsttop d_irst d_boost d_dump
+ d_up15 d_up14 d_up13 d_up12 d_up11 d_up10 d_up9 d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1
+ d_dn15 d_dn14 d_dn13 d_dn12 d_dn11 d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1
+ d_code3 d_code2 d_code1 d_code0 d_valid d_ready]
+ [samp b3 b2 b1 b0 cmpclk rs integ rsttop irst boost dump
+ up15 up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+ code3 code2 code1 code0 valid ready] drive_bridge
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)

.ends logic_cosim
