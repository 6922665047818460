# 180: the loop bench took 2440 CPU s at ss

**Seen.** The loop bench at ss on 9e5c8fa (`signoff sim signoff/tally-lock.toml loop --corner ss`, schematic, the
two runs) took 2440 CPU s against the 1800 s that the loop bench may take a corner. Its decks took, in seconds:

| part | s |
|---|---|
| band decks, solver choice, preset and divider decks | 86 |
| loop fits: phase scan | 111 |
| loop fits: zero decks (two) | 219 |
| loop fits: pump settling, varactors, gmpump, lpf | 20 |
| operating-point decks of the two runs | 60 |
| ten-cycle run (its operating point included) | 911 |
| settling run (its operating point included) | 1061 |

The ten-cycle run made 18076 time points against the 17940 that its 3 ps limit allows, and the settling run 21171
against 20190 at 20 ps. Their iterations cost 10.4 and 9.0 ms each. An earlier run of the bench at ss in this
worktree's build folder took 8.9 and 7.1 ms an iteration for the same time points, on a netlist of 4770 and 3521
equations in these decks against 5440 and 4138 now: lockdet has since gained 64 MOS devices and bgr 18, and bgr's
R_ref became a string of 40 rppd units.

**Cause.** Each run took the operating-point deck's point as a .nodeset, which made its own operating point slower,
not faster. The ten-cycle run's operating point took 1249 iterations and about 77 s with it, against 1506 iterations
and 26 s without (1.5 ns of the ss deck run by hand both ways), because the tank's .ic moves the point away from the
deck's. The settling run's took about 45 s. Without the nodeset the ten-cycle run's point kept every node within
0.1 mV of the point with it, except lockdet's two decision flops, which came up in the other of their two states
(CMP, their XOR, is the same in both).

**Fix.** Each run finds its own operating point first and takes the operating-point deck's as a .nodeset only when
that fails. The operating-point decks stay, for the tank's common mode and VREG. The loop bench's phase scan is
shortened as well (failure note 182).

**Shown by.** The loop bench at ss after the change took 2141 CPU s. Both runs found their operating point without
the nodeset, the ten-cycle run's in 1506 iterations and 22 s of loading against 1249 and 92 s, the settling run's
in 2153 and 26 s against 1343 and 51 s. The machine ran at a load of 7 to 10 against some 4 for the first run, and
the same 92676 iterations of the settling run took 724 s of loading against 832 s, so CPU seconds between the two
runs compare only to some 15 %.

We stated beforehand that the lock, slip and count figures must not change, that settle_bw_mhz must stay within
2 %, A_s and the memory share within 0.5 %, the preset and final errors within 0.5 degrees, power within 0.1 mW and
model_err_pct within one point. Every figure of the settling run came out as before to its printed digits but those
that pass through the zero decks (settle_bw_mhz 3.59082 against 3.59086 MHz, settle_model_err_pct 7.175 against
7.165 %). The ten-cycle run gave ten_preset_deg 31.23 against 31.14 degrees, ten_final_deg 8.026 against 8.027,
ten_vp_ratio 0.7802 against 0.7798, power_mw 42.39 mW in both, and model_err_pct 4.79 against 4.74 %.

**Still open.** The two runs are 80 % of the bench and both are bound by their step. The settling run on the ss deck
at a 25 ps step took 82857 iterations against 92676 and moved settle_bw_mhz by -0.6 %, but at 30 ps it took 76895
and moved it by -7.5 % (3.32 against 3.59 MHz, the sampled gain falling), so 20 ps stays. The zero decks at
T_vco/10 took 7 to 14 % fewer iterations and moved A_s by +0.5 %, at T_vco/8 by +1.5 %, so T_vco/12 stays. A run
length, a step or a netlist change that moves a figure is needed to reach some 1500 s, and none was made here.
