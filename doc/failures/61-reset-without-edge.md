# Reset test that never reset

**Seen.** The first run of `tb/tally_logic_tb.sv` in Icarus failed "outputs known in reset before any clock
edge": every output was X at 1 ns, with RST_N low.

**Cause.** The testbench set RST_N low in its declaration. A declaration's initial value makes no event, so the
flops' `negedge rst_n` never fired, and the reset flops stayed X until a clock edge.

**Fix.** The testbench starts with RST_N high and drives it low at 0.5 ns, a falling edge. The reset test then
found every output known before the first clock edge.

**Shown by.** `make logic-tb` (rtl/logic.mk): `reset_unknowns = 0`, `45 passed, 0 failed`. A copy of the RTL with
the bank code's reset removed gives `reset_unknowns = 1` and three failures.
