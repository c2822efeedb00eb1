active power of the modulator's analog part with its logic in d_cosim, after release and after ready

* parameters
.param tclk=48.828125n tsample=781.25n trelease=100n
.param samples=48 ready_samples=32
.param tstop={trelease + samples*tsample}
.param trelease_window={trelease + 12*tsample}
.param tready_window={trelease + ready_samples*tsample}
.csparam tstop={tstop}
.csparam trelease_window={trelease_window}
.csparam trelease_end={trelease_window + 4*tsample}
.csparam tready_window={tready_window}

* supply
vsupply vdd 0 {vdd}

* clock straight into the logic as a digital source, written by power.py
aclock [clk] clock_source
.model clock_source d_source(input_file="clock.txt")

* power-down released after the operating point
vpd pd_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 2n} 0)
rpd pd_source pd 1k

* sensor at +150 mV
vsensorp sensor_p 0 0.575
vsensorn sensor_n 0 0.425
rlegp sensor_p inp 10k
rlegn sensor_n inn 10k

.include benches/include/modulator_cosim.spice

.option klu
.control
set num_threads=1
save i(vsupply) v(vdd) v(code3) v(code2) v(code1) v(code0) v(valid) v(ready)
tran 12.20703125n $&tstop
* the four samples after release, as in the mapped-logic deck, and every sample after ready
meas tran release_supply avg i(vsupply) from=$&trelease_window to=$&trelease_end
meas tran ready_supply avg i(vsupply) from=$&tready_window to=$&tstop
meas tran level avg v(vdd) from=$&trelease_window to=$&tstop
let analog_release_uw = -release_supply*level*1e6
let analog_ready_uw = -ready_supply*level*1e6
print analog_release_uw analog_ready_uw
linearize v(code3) v(code2) v(code1) v(code0) v(valid) v(ready)
wrdata codes.txt v(code3) v(code2) v(code1) v(code0) v(valid) v(ready)
.endc
.end
