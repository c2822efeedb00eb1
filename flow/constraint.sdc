source /opt/signoff/sdc.tcl

set period 48.828

create_clock -name clk -period $period [get_ports clk]

# the comparator's strobe leaves as a clock; -combinational keeps the compare register out of its latency
create_generated_clock -name cmpclk -source [get_ports clk] -divide_by 1 -invert -combinational [get_ports cmpclk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set outside [at_mean_arrival clk]
set switch_controls {}
foreach port [all_outputs] {
  if { [get_full_name $port] ne "cmpclk" } {
    lappend switch_controls $port
  }
}

# pd is launched by the hub's register on clk, so its release is timed for recovery at every register
# and for the enable of the port's clock gate
set_input_delay {*}$outside -max [expr { 0.1 * $period }] [get_ports pd]
set_input_delay {*}$outside -min 0 [get_ports pd]

# the comparator's output latch holds each decision until the next strobe; of the half period from the
# strobe to the next edge, 20 ns are left to the comparator to resolve
set_input_delay -clock cmpclk -max 20 [get_ports cmp]
set_input_delay -clock cmpclk -min 0 [get_ports cmp]

# the outputs drive the kit inverters of the analog switches on the same edges; they must settle within
# a fifth of a period, so the rest of every phase is left to the analog settling
set_output_delay {*}$outside -max [expr { 0.8 * $period }] $switch_controls
set_output_delay {*}$outside -min 0 $switch_controls

# cmpclk carries no output delay, being a clock. OpenSTA infers no gating check on the gate that makes it,
# so compare changing only while clk_run is high rests on the logic's construction and is not timed here.
