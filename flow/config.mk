export DESIGN_NAME = eupnix_ctrl
export PLATFORM = sky130hd

flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))
kit_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# every synthesisable source in rtl/; the cosimulation wrapper is not part of the block
export VERILOG_FILES = $(filter-out %_cosim.sv,$(wildcard $(flow_dir)/../rtl/*.sv))
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# no generic abc pass in synthesis; the flow maps with abc after extracting the adders
export SYNTH_ARGS = -noabc

# both ends of the kit's Liberty views, repaired together; at 1.60 V the cells are slower cold than hot,
# so the slow corner is ss at -40 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1

# a strap of the power grid can fall on the core's edge; the margin keeps it clear of the pins on met3
export CORE_MARGIN = 4

# the flow's own choice of port buffer is a delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# a small tree; latency balancing across the clock gates would add a chain of clkbuf_16 that toggles every cycle
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_4 -no_insertion_delay -dont_use_dummy_load

# port budgets count from the built tree, so the repair after it runs from post_cts.tcl;
# the flow drops SDC_FILE before that step, hence a name of our own
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export EUPNIX_SDC = $(SDC_FILE)

# EQUIVALENCE_CHECK stays off, because its eqy script reads the kit's Liberty, in which dlclkp has
# no function, and stops on the clock gates
