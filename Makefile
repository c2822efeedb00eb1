LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC := build/logic
RTL := rtl/eupnix_clock_gate.sv rtl/eupnix_ctrl.sv
PORTS := clk pd cmp samp b cmpclk rs integ rsttop irst boost dump up dn code valid ready
CONFIGS := signoff/eupnix.toml signoff/gm_core.toml

.PHONY: all setup logic layout test check signoff run clean

all: logic

setup:
	bash tools/install.sh

KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

logic: $(LOGIC)/eupnix_ctrl.so $(LOGIC)/eupnix_ctrl_cells.spice $(LOGIC)/mapped_equal.log

# d_cosim library; vlnggen names it after a .v source, and there is none
$(LOGIC)/eupnix_ctrl.so: $(RTL) rtl/eupnix_ctrl_cosim.sv
	rm -rf $(LOGIC)/cosim && mkdir -p $(LOGIC)/cosim
	cd $(LOGIC)/cosim && ngspice -- vlnggen --top-module eupnix_ctrl_cosim \
		$(addprefix $(CURDIR)/,$(RTL) rtl/eupnix_ctrl_cosim.sv) < /dev/null > vlnggen.log 2>&1
	printf '/* Generated code: do not edit. */\nVL_DATA(,out_a,23,0)\nVL_DATA(,out_b,23,0)\n' \
		| cmp -s - $(LOGIC)/cosim/_obj_dir/outputs.h \
		|| { echo "vlnggen wrote the outputs in another order; see $(LOGIC)/cosim/_obj_dir/outputs.h"; exit 1; }
	test -f $(LOGIC)/cosim/.so || { tail -20 $(LOGIC)/cosim/vlnggen.log; exit 1; }
	mv $(LOGIC)/cosim/.so $@

# kit cells for the power-down and power benches
$(LOGIC)/eupnix_ctrl.json: $(RTL) flow/synth.tcl
	mkdir -p $(LOGIC)
	LIBERTY=$(LIBERTY) OUT=$(LOGIC) TMPDIR=/tmp yosys -q -c flow/synth.tcl > $(LOGIC)/synth.log 2>&1 \
		|| { tail -20 $(LOGIC)/synth.log; exit 1; }

$(LOGIC)/eupnix_ctrl_cells.spice: $(LOGIC)/eupnix_ctrl.json tools/mapped_spice.py
	python3 tools/mapped_spice.py $< $(KIT_SPICE) $@ --order "$(PORTS)"

# drawn gm_core, from the kit's device generators in Magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/gm_core.gds

build/layout/gm_core.gds: layout/gm_core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gm_core.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	grep -q "^Error" build/layout/magic.log && { grep "^Error" build/layout/magic.log; rm -f $@; exit 1; } || true
	test -s $@

# the mapped netlist on the kit's unit-delay models against the RTL, cycle by cycle
$(LOGIC)/mapped_equal.log: $(LOGIC)/eupnix_ctrl.json tests/logic/mapped_equiv_tb.sv
	sed 's/^module eupnix_ctrl(/module eupnix_ctrl_gates(/' $(LOGIC)/eupnix_ctrl_mapped.v > $(LOGIC)/eupnix_ctrl_gates.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(LOGIC)/mapped_equiv.vvp tests/logic/mapped_equiv_tb.sv $(RTL) \
		$(LOGIC)/eupnix_ctrl_gates.v $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v 2> $(LOGIC)/mapped_equiv.warnings
	vvp -n $(LOGIC)/mapped_equiv.vvp > $(LOGIC)/mapped_equal.run
	@grep comparisons $(LOGIC)/mapped_equal.run
	grep -q '^MAPPED EQUAL$$' $(LOGIC)/mapped_equal.run || { head -20 $(LOGIC)/mapped_equal.run; exit 1; }
	mv $(LOGIC)/mapped_equal.run $@

test:
	python3 -m pytest -q tests

signoff: logic layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: logic test signoff

# the modulator at +100 mV and the typical corner for 24 samples, printing its codes
run: logic
	signoff sim signoff/eupnix.toml dc_point --corner tt
	@grep -E 'codes|mean_code' build/signoff/eupnix.sim.dc_point/spec/dc_point/tt/command.log

clean:
	rm -rf build
