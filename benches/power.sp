active power of the whole modulator with the mapped logic

* parameters
.param tclk=48.828125n tsample=781.25n trelease=100n
.param tfrom={trelease + 8*tsample}
.param tstop={trelease + 12*tsample}
.csparam tfrom={tfrom}
.csparam tstop={tstop}

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclock clock_source clk 50

* power-down released after the operating point
vpd pd_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 2n} 0)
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
save i(vsupply) v(vdd)
tran 12.20703125n $&tstop
* four whole samples after the integrator reset has ended
meas tran supply avg i(vsupply) from=$&tfrom to=$&tstop
meas tran level avg v(vdd) from=$&tfrom to=$&tstop
let active_uw = -supply*level*1e6
print active_uw
.endc
.end
