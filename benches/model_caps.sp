integrating node capacitance alone, with the feedback DAC dumping, and with the quantizer sampling

* parameters
.param vcm=0.5 frequency=100k

* supplies
vvdd vdd 0 {vdd}

* logic held at the sampling state, code 1000 on the cdac, no unit precharging
vpd pd 0 0
vboost boost 0 0
virst irst 0 0
vsamp samp 0 0
vdump dump 0 0
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vcmpclk cmpclk 0 0
vrs rs 0 0
vinteg integ 0 0
vrsttop rsttop 0 0
vprecharge off 0 0

* sensor at zero differential input, 10 kOhm a leg
vcm cm 0 {vcm}
rinp cm inp 10k
rinn cm inn 10k

* DUT
.include netlist/integrator.spice
.include netlist/dac.spice
.include netlist/nssar.spice
.include netlist/eupnix.spice
xdut inp inn pd samp b3 b2 b1 b0 cmpclk rs integ rsttop irst boost dump
+ off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off cmp vdd 0 eupnix
xcmp_load cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_1

* the node integrates, so its operating point is held by an inductor that is open at the test frequency
lhold xdut.outp xdut.outn 1meg
iinjp 0 xdut.outp dc 0 ac 0.5
iinjn xdut.outn 0 dc 0 ac 0.5

.control
set num_threads=1
save xdut.outp xdut.outn
let vdd_value = @vvdd[dc]

* node alone, then with the units dumping, then with the top plates sampling too
ac lin 1 100k 100k
alter vdump dc = $&vdd_value
ac lin 1 100k 100k
alter vsamp dc = $&vdd_value
ac lin 1 100k 100k

let w = 2 * pi * 100e3
let y_node = 1 / (ac1.v(xdut.outp) - ac1.v(xdut.outn))
let y_dump = 1 / (ac2.v(xdut.outp) - ac2.v(xdut.outn))
let y_sum = 1 / (ac3.v(xdut.outp) - ac3.v(xdut.outn))
let c_node_ff = imag(y_node) / w * 1e15
let g_node_ns = real(y_node) * 1e9
let c_dac_ff = imag(y_dump - y_node) / w * 1e15
let c_top_ff = imag(y_sum - y_dump) / w * 1e15
let c_sum_ff = imag(y_sum) / w * 1e15
print c_node_ff g_node_ns c_dac_ff c_top_ff c_sum_ff
.endc
.end
