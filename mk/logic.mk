# Icarus images of the logic for the whole-circuit transients (d_cosim)

LOGIC_SOURCES := rtl/rdac8_ctrl.sv benches/logic/code_sequencer.sv benches/logic/dac_logic.sv
LOGIC_IMAGES := build/logic/codes.vvp build/logic/ramp.vvp

.PHONY: logic-cosim
logic-cosim: $(LOGIC_IMAGES)

build/logic/codes.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s dac_logic -Pdac_logic.RAMP=0 -o $@ $(LOGIC_SOURCES)

build/logic/ramp.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s dac_logic -Pdac_logic.RAMP=1 -o $@ $(LOGIC_SOURCES)

# The code register's testbench and its run through the OpenROAD flow, by hand
.PHONY: logic-bench logic-flow
logic-bench:
	$(PYTHON) benches/post/logic_bench.py build/logic/bench

logic-flow:
	$(PYTHON) benches/post/logic_flow.py build/logic/flow
