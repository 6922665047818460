# Package constant in a port expression

**Seen.** In the Icarus testbench the first bank count of SEARCH read 0 where 132 was expected (CNT_CLK at
103.1 MHz over 128 cycles). Icarus warned "implicit definition of wire 'ST_BIAS'" at the meter's instance.

**Cause.** The meter's start was the expression `state == ST_BIAS && state_next == ST_SEARCH` in its port
connection. Icarus 13 does not resolve names imported from a package inside a port expression and made them
implicit 1-bit wires, so the meter never started. Verilator and Yosys gave no warning on the same line.

**Fix.** The start is its own signal, `meter_start`, assigned in the module body.

**Shown by.** `make logic-tb`: "bank count" passes with a count within 132 ± 1, and the build has no warnings.
