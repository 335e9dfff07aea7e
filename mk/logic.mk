IVERILOG ?= iverilog
VVP ?= vvp
TRIM_WAIT_CYCLES ?= 6

LOGIC_RTL := rtl/trim_logic.sv
LOGIC_TB := tests/logic/trim_logic_tb.sv
LOGIC_TB_WAITS := $(sort 1 3 $(TRIM_WAIT_CYCLES))

.PHONY: logic-build test-logic

# The image is always rebuilt, so that a changed TRIM_WAIT_CYCLES takes effect.
logic-build:
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s trim_logic -P trim_logic.WAIT_CYCLES=$(TRIM_WAIT_CYCLES) \
		-o build/rtl/trim_logic.vvp $(LOGIC_RTL)

test-logic:
	@mkdir -p build/tests/logic
	@for wait in $(LOGIC_TB_WAITS); do \
		echo "trim_logic_tb WAIT_CYCLES=$$wait"; \
		$(IVERILOG) -g2012 -Wall -s trim_logic_tb -P trim_logic_tb.WAIT_CYCLES=$$wait \
			-o build/tests/logic/trim_logic_tb_wait$$wait.vvp $(LOGIC_TB) $(LOGIC_RTL) || exit 1; \
		$(VVP) -n build/tests/logic/trim_logic_tb_wait$$wait.vvp || exit 1; \
	done
