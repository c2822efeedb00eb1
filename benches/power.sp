active power of the whole modulator with the mapped logic, over the four samples after release

* parameters
.param tclk=48.828125n tsample=781.25n trelease=100n
.param tfrom={trelease + 12*tsample}
.param tstop={trelease + 16*tsample}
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

.include benches/include/modulator_cells.spice

.option klu
.control
set num_threads=1
save i(vsupply) i(vlogic) v(vdd) v(code3) v(code2) v(code1) v(code0) v(valid) v(ready)
tran 12.20703125n $&tstop
* four whole samples after the integrators are released
meas tran supply avg i(vsupply) from=$&tfrom to=$&tstop
meas tran logic_supply avg i(vlogic) from=$&tfrom to=$&tstop
meas tran level avg v(vdd) from=$&tfrom to=$&tstop
let release_uw = -supply*level*1e6
let logic_uw = logic_supply*level*1e6
print release_uw logic_uw
linearize v(code3) v(code2) v(code1) v(code0) v(valid) v(ready)
wrdata codes.txt v(code3) v(code2) v(code1) v(code0) v(valid) v(ready)
.endc
.end
