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
