power-down supply current of the whole modulator with the mapped logic

* parameters
.param tclk=48.828125n tsample=781.25n
.param tstopclk={2*tsample}
.param tquiet={3*tsample}
.param tstop={4*tsample}
.csparam tstopclk={tstopclk}
.csparam tquiet={tquiet}
.csparam tstop={tstop}

* supply, and the clock stopped low after two samples
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk} 32)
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
meas tran running avg i(vsupply) from=0 to=$&tstopclk
* the sample after the clock stops is left out, so that only leakage is averaged
meas tran stopped avg i(vsupply) from=$&tquiet to=$&tstop
let ipd_ua = -running*1e6
let ipd_clock_stopped_ua = -stopped*1e6
print ipd_ua ipd_clock_stopped_ua
.endc
.end
