# 252: with slow transistors at -40 C, PG came after the LDO state's time-out and no cold start locked

## Seen
The ldostart bench (`signoff sim signoff/tally-lock.toml ldostart`, schematic, the netlists of d7021c7): PG rose
6.08 to 6.23 us after the start of VDDH's 1 us rise at ss transistors and -40 C, at all four crossings of the
supplies' ends, against the LDO state's time-out of 500 logic cycles (5 us), which the logic counts from enable
with VDD up. At every other crossing PG came at 2.48 to 4.75 us, and at the three corners at 3.49 to 4.35 us. The
model bench at ss and -40 C: all 24 placed cold starts ended in FAIL at 5.14 us, and all six scenarios failed
(14 assertions), since each starts through the LDO state.

## Cause
The ldo's error amplifier follows VBGF, behind the reference filter's 100 kohm of rhigh and 10 pF: 1 us at typ,
about 2 us at ss and -40 C. PG, which compares VREG with VBG, rises once VBGF is within 10 % of VBG, some 2.3 time
constants after VBG is up; VBG itself sagged by some 60 mV while it charged the filter. The 5 us time-out had been
set against the corners alone, which pair slow transistors with 125 C.

bgr's own start is slow cold too: its start-up lets go on VBG at an nmos threshold, and at ss and -40 C VBG sits
near one VBE (0.82 V) for some 1.2 us while the core carries little. The ldo's start does not wait on it, since the
pass gate is held until NC is up, 2.2 us after the input's rise there, and VBG is within 1 % by 2.9 us, before VREG
has slewed to 90 %.

## Fix
- ldo: an nmos switch across the filter's resistor, driven by the PG comparator's CO, shorts it while PG is low, so
  CF charges with VBG and VREG follows the bandgap. From PG on the filter works as before; the ldo bench reads the
  same PSRR, phase margin and quiescent current to the printed digit (28.6 / 16.6 / 20.8 dB at ss).
- The LDO state's time-out is 1000 cycles (10 us), over twice the slowest PG of any crossing; the logic bench's late
  PG comes at 12 us.
- Tried and left out: bgr releasing its start-up on a copy of the core current. With an nmos follower lifting the
  amplifier's output as the kick, VBG was within 1 % 0.7 us sooner at ss and -40 C but PG no sooner (the pass gate
  waits for NC), and DC decks lost their operating point: the model bench's ldo DC deck at typ transistors and
  -40 C and its gmpump deck at ss (signoff sim), and the ldo's DC deck by hand at 2 of 135 crossings of process,
  five temperatures and three levels of each supply, against none for the bgr kept here. With the old pull on PB as
  the kick, the start-up held the core at its release current while the amplifier charged, and VBG came later than
  now.

## Shown by
- ldostart bench at every corner and crossing in the clean-clone CI on 8885850 (schematic): PG at 1.63 to 4.14 us,
  once in each run, VREG at PG 2.273 to 2.319 V, VREG within 1 % of its end 0.21 to 0.54 us after PG. Model bench in
  the same run: every placed cold start locks and no scenario fails at each corner and at -40 and 125 C.
- Decks by hand on b3f69da's bgr and ldo with both supplies from zero, at typ, ss and ff with -40, 27 and 125 C and both
  ends of both supplies (36 runs each): in 100 ns on 180 ohm, PG at 1.13 to 3.66 us, once each, VREG at PG 2.268 to
  2.326 V, VREG within 1 % of its end 0.21 to 1.01 us after PG; in 1 us on 147 ohm, PG at 1.71 to 4.33 us, once
  each, VREG at PG 2.277 V or more.
- Decks by hand at typ, ss and ff with -40 and 125 C at the corner's supplies (five runs each): VDDH rising over
  20 us, PG once, VREG at PG 2.260 V or more; VDD, and so EN, rising in 100 ns 3 us after VDDH, PG 1.1 to 3.7 us after
  EN, VREG at PG 2.266 V or more. At ff and -40 C that run needs a 2 ns step cap: without one ngspice stops at bgr's
  Q3 on the enable edge, as it does on d7021c7's circuits.
