# Icarus images of the logic for the whole-circuit transients (d_cosim)

FLOW_FOLDER := build/logic/flow
FLOW_RESULTS := $(FLOW_FOLDER)/orfs/results/sky130hd/rdac8_ctrl/base
FLOW_SOURCES := rtl/rdac8_ctrl.sv $(wildcard flow/rdac8_ctrl/*) benches/post/logic_flow.py
NETLIST := build/logic/rdac8_ctrl_final.v

# The kit's functional models give every flop the same unit delay and the clock tree none. We use
# 0.1 ns, so that a flop never races the data that its own clock edge launches and an asserted
# reset still reaches d through the synchroniser well within 1 ns.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_MODELS := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
CELL_DEFINES := -DFUNCTIONAL -DUNIT_DELAY=\#0.1

LOGIC_SOURCES := $(NETLIST) benches/logic/code_sequencer.sv benches/logic/dac_logic.sv
LOGIC_IMAGES := build/logic/codes.vvp build/logic/ramp.vvp

.PHONY: logic-cosim
logic-cosim: $(LOGIC_IMAGES)

# Routed netlist of the code register
# Yosys and KLayout keep state files under HOME, so the flow gets a HOME of its own inside the
# run folder and writes nothing outside build/. The copy prints its instance name at time 0, so
# every run log of a deck or bench shows that the routed netlist ran.
$(NETLIST): $(FLOW_SOURCES)
	rm -rf $(FLOW_FOLDER)
	@mkdir -p $(FLOW_FOLDER)/home
	HOME=$(abspath $(FLOW_FOLDER)/home) $(PYTHON) benches/post/logic_flow.py $(FLOW_FOLDER) > $(FLOW_FOLDER)/figures.txt
	{ echo '`timescale 1ns / 1ps'; sed 's/^endmodule$$/  initial $$display("%m: routed netlist of the flow");\nendmodule/' \
		$(FLOW_RESULTS)/6_final.v; } > $@.tmp
	mv $@.tmp $@

build/logic/codes.vvp: $(LOGIC_SOURCES) $(CELL_MODELS)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall $(CELL_DEFINES) -s dac_logic -Pdac_logic.RAMP=0 -o $@ $(CELL_MODELS) $(LOGIC_SOURCES)

build/logic/ramp.vvp: $(LOGIC_SOURCES) $(CELL_MODELS)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall $(CELL_DEFINES) -s dac_logic -Pdac_logic.RAMP=1 -o $@ $(CELL_MODELS) $(LOGIC_SOURCES)

# The code register's testbench on the RTL and on the routed netlist, and the flow's figures, by hand
.PHONY: logic-bench logic-bench-gl logic-flow
logic-bench:
	$(PYTHON) benches/post/logic_bench.py build/logic/bench

logic-bench-gl: $(NETLIST)
	$(PYTHON) benches/post/logic_bench.py --netlist $(NETLIST) build/logic/bench_gl

logic-flow: $(NETLIST)
	@cat $(FLOW_FOLDER)/figures.txt
