power-down supply current of the whole modulator with the mapped logic

* parameters
* whole clock periods: warm-up, averaged with the clock running, the one left out after it stops,
* and averaged with it stopped
.param tclk=48.828125n
.param warm_periods=4 running_periods=8 quiet_periods=1 stopped_periods=4
.param tfrom={warm_periods*tclk}
.param tstopclk={(warm_periods + running_periods)*tclk}
.param tquiet={tstopclk + quiet_periods*tclk}
.param tstop={tquiet + stopped_periods*tclk}
.csparam tfrom={tfrom}
.csparam tstopclk={tstopclk}
.csparam tquiet={tquiet}
.csparam tstop={tstop}

* supply, and the clock stopped low after its last period
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk} {warm_periods + running_periods})
rclock clock_source clk 50

* power-down held
vpd pd_source 0 {vdd}
rpd pd_source pd 1k

* sensor at +150 mV
vsensorp sensor_p 0 0.575
vsensorn sensor_n 0 0.425
rlegp sensor_p inp 10k
rlegn sensor_n inn 10k

.include benches/include/modulator_cells.spice

.option klu
.control
set num_threads=1
save i(vsupply)
tran 1n $&tstop
meas tran running avg i(vsupply) from=$&tfrom to=$&tstopclk
* the period after the clock stops is left out, so that only leakage is averaged
meas tran stopped avg i(vsupply) from=$&tquiet to=$&tstop
let ipd_ua = -running*1e6
let ipd_clock_stopped_ua = -stopped*1e6
print ipd_ua ipd_clock_stopped_ua
.endc
.end
