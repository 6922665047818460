# 195: the straight grids on 689d6a2 stepped a band that reaches 6.4 GHz and locked off frequency

**Seen.** The logic bench's straight grids (straight bands 1.2 steps wide, 6.4 GHz at each tenth of a step out to
half a step) run around the RTL of 689d6a2, with this branch's bench in Verilator and the plant's design values
(lpf_r_pre 4300 ohm as on 689d6a2, and 830 ohm):
- At the ff band step (87 MHz) with 6.4 GHz at +0.5 and at -0.5, FLL ended on LO after 2.6 us, CENTRE stepped band
  2 to 3, the next FLL ended on HI and stepped back, and the run ended in FAIL at 18.1 to 18.4 us, at pump trim 3
  and at the operating trim 01. Both bands reach 6.4 GHz, at VI 0.70 and 1.80 V.
- At the operating trim, with 6.4 GHz at -0.4 of the ff step, FLL ended after 0.5 us of quiet and LOCK rose at
  15.4 us with the tank 3.1 MHz off, up to 9.1 MHz while LOCK was high.

The other placements locked.

**Cause.** While the helper pump drives, VI sits up to I R_Z (0.585 V in the plant) beyond VC. With 6.4 GHz 0.1 V
inside vimon's window, VI stays past LO or HI for the 0.5 us of the rail test while VC is still on its way, and
CENTRE latched the side that FLL ended on and stepped, although VI came back inside within some 0.2 us. A quiet of
0.5 us, shorter than R_Z C_I (1.3 us), also ended FLL with VI still away from VC, so the tank moved when the helper
let go, and CHECK's 25 MHz tolerance passed it.

**Fix.** CENTRE turns the pump off and judges LO and HI after 0.3 us (R_Z C2 is about 0.1 us at ss), steps only if
the rail still holds, and otherwise returns to FLL, whose 5 us time-out now counts over the whole run. FLL needs 2
us of quiet after a toggle, and CHECK passes within one count (6.25 MHz).

**Shown by.** The logic bench on this branch: all 66 straight cases lock (grid_ff_at_+0.5 in 12.4 us after two
returns to FLL) with LOCK at most 0.039 MHz off. In the design plant FLL ends at its 5 us time-out in every straight
placement, since CMP's last toggles come some 4.2 us into FLL and 2 us of quiet would come later.
