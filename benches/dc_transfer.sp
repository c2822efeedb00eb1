dc transfer of the whole modulator at -200 mV then +200 mV from power-down

* parameters
.param tclk=48.828125n tsample=781.25n trelease=100n
.param nlow=80 nhigh=72
.param tstep={trelease + nlow*tsample}
.param tstop={trelease + (nlow + nhigh + 1)*tsample}
.csparam tstop={tstop}

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclock clock_source clk 50

* power-down released after the operating point
vpd pd_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 2n} 0)
rpd pd_source pd 1k

* sensor: 0.5 V common mode, 10 kOhm a leg, -200 mV then +200 mV
vsensorp sensor_p 0 pwl(0 0.4 {tstep} 0.4 {tstep + 200n} 0.6)
vsensorn sensor_n 0 pwl(0 0.6 {tstep} 0.6 {tstep + 200n} 0.4)
rlegp sensor_p inp 10k
rlegn sensor_n inn 10k

* modulator and its logic
.include netlist/integrator.spice
.include netlist/dac.spice
.include netlist/nssar.spice
.include netlist/eupnix.spice
.include benches/include/logic_cosim.spice
xeupnix inp inn pd samp b3 b2 b1 b0 cmpclk rs integ rsttop irst boost dump
+ up15 up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 cmp vdd 0 eupnix
xlogic clk pd cmp samp b3 b2 b1 b0 cmpclk rs integ rsttop irst boost dump
+ up15 up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+ code3 code2 code1 code0 valid ready vdd 0 logic_cosim

.control
set num_threads=1
save v(code3) v(code2) v(code1) v(code0) v(valid) v(ready)
tran 12.20703125n $&tstop
linearize v(code3) v(code2) v(code1) v(code0) v(valid) v(ready)
wrdata codes.txt v(code3) v(code2) v(code1) v(code0) v(valid) v(ready)
.endc
.end
