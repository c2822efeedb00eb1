modulator at one dc input from power-down

* parameters
.param tclk=48.828125n tsample=781.25n trelease=100n
.param vdiff=0.2 samples=144
.param tstop={trelease + (samples + 1)*tsample}
.csparam tstop={tstop}

* supply
vsupply vdd 0 {vdd}

* clock straight into the logic as a digital source, written by dc_transfer.py
* here clk reaches only the behavioural logic, and an analog pulse cost about 25 time points in every idle period
aclock [clk] clock_source
.model clock_source d_source(input_file="clock.txt")

* power-down released after the operating point
vpd pd_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 2n} 0)
rpd pd_source pd 1k

* sensor: 0.5 V common mode, 10 kOhm a leg
vsensorp sensor_p 0 {0.5 + vdiff/2}
vsensorn sensor_n 0 {0.5 - vdiff/2}
rlegp sensor_p inp 10k
rlegn sensor_n inn 10k

.include benches/include/modulator_cosim.spice

.option klu
.control
set num_threads=1
save v(code3) v(code2) v(code1) v(code0) v(valid) v(ready) v(irst)
+ v(xeupnix.xintegrator.xgm.sp) v(xeupnix.xintegrator.xgm.sn)
+ v(xeupnix.xintegrator.xgm.xp) v(xeupnix.xintegrator.xgm.xn)
+ v(up1) v(up2) v(up3) v(up4) v(up5) v(up6) v(up7) v(up8) v(up9) v(up10) v(up11) v(up12) v(up13) v(up14) v(up15)
tran 12.20703125n $&tstop
linearize
wrdata codes.txt v(code3) v(code2) v(code1) v(code0) v(valid) v(ready) v(irst)
+ v(xeupnix.xintegrator.xgm.sp) v(xeupnix.xintegrator.xgm.sn)
+ v(xeupnix.xintegrator.xgm.xp) v(xeupnix.xintegrator.xgm.xn)
+ v(up1) v(up2) v(up3) v(up4) v(up5) v(up6) v(up7) v(up8) v(up9) v(up10) v(up11) v(up12) v(up13) v(up14) v(up15)
.endc
.end
