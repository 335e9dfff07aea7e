IVERILOG ?= iverilog
VVP ?= vvp
TRIM_WAIT_CYCLES ?= 8
TRIM_OFF_CYCLES ?= 3

LOGIC_RTL := rtl/trim_logic.sv
LOGIC_TB := tests/logic/trim_logic_tb.sv
# wait and off periods, the build's own pair among them
LOGIC_TB_PAIRS := $(sort 3:1 4:2 $(TRIM_WAIT_CYCLES):$(TRIM_OFF_CYCLES))

.PHONY: logic-build test-logic

# The image is always rebuilt, so that a changed TRIM_WAIT_CYCLES takes effect.
logic-build:
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s trim_logic -P trim_logic.WAIT_CYCLES=$(TRIM_WAIT_CYCLES) \
		-P trim_logic.OFF_CYCLES=$(TRIM_OFF_CYCLES) \
		-o build/rtl/trim_logic.vvp $(LOGIC_RTL)

test-logic:
	@mkdir -p build/tests/logic
	@for pair in $(LOGIC_TB_PAIRS); do \
		wait=$${pair%:*}; off=$${pair#*:}; \
		echo "trim_logic_tb WAIT_CYCLES=$$wait OFF_CYCLES=$$off"; \
		$(IVERILOG) -g2012 -Wall -s trim_logic_tb -P trim_logic_tb.WAIT_CYCLES=$$wait -P trim_logic_tb.OFF_CYCLES=$$off \
			-o build/tests/logic/trim_logic_tb_wait$$wait.vvp $(LOGIC_TB) $(LOGIC_RTL) || exit 1; \
		$(VVP) -n build/tests/logic/trim_logic_tb_wait$$wait.vvp || exit 1; \
	done
