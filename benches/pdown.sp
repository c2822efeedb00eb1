power-down supply current of the whole modulator with the mapped logic

* parameters
.param tclk=48.828125n tsample=781.25n
.param tstopclk={4*tsample}
.param tstop={8*tsample}
.csparam tsample={tsample}
.csparam tstopclk={tstopclk}
.csparam tstop={tstop}

* supply, and the clock stopped low after four samples
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk} 64)
rclock clock_source clk 50

* power-down held
vpd pd_source 0 {vdd}
rpd pd_source pd 1k

* sensor at +150 mV
vsensorp sensor_p 0 0.575
vsensorn sensor_n 0 0.425
rlegp sensor_p inp 10k
rlegn sensor_n inn 10k

* modulator and its logic on kit cells
.include netlist/integrator.spice
.include netlist/dac.spice
.include netlist/nssar.spice
.include netlist/eupnix.spice
.include build/logic/eupnix_ctrl_cells.spice
xeupnix inp inn pd samp b3 b2 b1 b0 cmpclk rs integ rsttop irst boost dump
+ up15 up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 cmp vdd 0 eupnix
xlogic clk pd cmp samp b3 b2 b1 b0 cmpclk rs integ rsttop irst boost dump
+ up15 up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+ code3 code2 code1 code0 valid ready vdd 0 eupnix_ctrl_cells

.control
set num_threads=1
save i(vsupply)
tran 1n $&tstop
meas tran running avg i(vsupply) from=0 to=$&tstopclk
meas tran stopped avg i(vsupply) from=$&tstopclk to=$&tstop
let ipd_ua = -running*1e6
let ipd_clock_stopped_ua = -stopped*1e6
print ipd_ua ipd_clock_stopped_ua
.endc
.end
