# Logic targets, included by the top Makefile.

LOGIC_RTL = rtl/tally_pkg.sv rtl/tally_sync.sv rtl/tally_reset.sv rtl/tally_hold.sv rtl/tally_meter.sv \
            rtl/tally_logic.sv
LOGIC_BUILD = build/logic

.PHONY: cosim-smoke logic-tb logic-lint logic-bench

cosim-smoke:
	python3 bench/cosim.py smoke

# The testbench prints its score last; vvp exits 0 whatever it says.
logic-tb:
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -I tb -o $(LOGIC_BUILD)/tally_logic_tb.vvp $(LOGIC_RTL) tb/tally_logic_tb.sv
	vvp -n $(LOGIC_BUILD)/tally_logic_tb.vvp | tee $(LOGIC_BUILD)/tally_logic_tb.log
	tail -n 1 $(LOGIC_BUILD)/tally_logic_tb.log | grep -q '^[0-9]* passed, 0 failed$$'

logic-lint:
	verilator --lint-only -Wall --top-module tally_logic_cosim $(LOGIC_RTL) rtl/tally_logic_cosim.sv

# The closed-loop bench around the plant and the reset test, as signoff runs them.
logic-bench:
	python3 bench/logic.py
