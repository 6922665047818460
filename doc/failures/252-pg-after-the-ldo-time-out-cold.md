# 252: with slow transistors at -40 C, PG came after the LDO state's time-out and no cold start locked

## Seen
The ldostart bench (`signoff sim signoff/tally-lock.toml ldostart`, schematic, the netlists of d7021c7): PG rose
6.08 to 6.23 us after the start of VDDH's 1 us rise at ss transistors and -40 C, at all four crossings of the
supplies' ends, against the LDO state's time-out of 500 logic cycles (5 us), which the logic counts from enable
with VDD up. At every other crossing PG came at 2.48 to 4.75 us, and at the three corners at 3.49 to 4.35 us. The
model bench at ss and -40 C: all 24 placed cold starts ended in FAIL at 5.14 us, and all six scenarios failed
(14 assertions), since each starts through the LDO state.

## Cause
Two parts of the regulator's start, both slowest cold, and a time-out set against the corners alone, which pair
slow transistors with 125 C.
- bgr's start-up let go on VBG, at the threshold of an nmos. Cold, VBG already sits near one VBE (0.82 V at ss and
  -40 C) while the core carries almost nothing, so the start-up hung half on, and the amplifier, whose tail is a
  copy of the core current, took some 1.5 us to charge its 1.35 pF dominant-pole node to where MO carries the core.
  VBG reached 95 % at 3.0 us.
- The ldo's error amplifier follows VBGF, behind the reference filter's 100 kohm of rhigh and 10 pF: 1 us at typ,
  about 2 us at ss and -40 C. PG, which compares VREG with VBG, rises once VBGF is within 10 % of VBG, some 2.3 time
  constants after VBG is up.

## Fix
- bgr releases its start-up on a copy of the core current: half a core unit into an nmos mirror sinks S against its
  1.5 to 3.4 uA pull-up, so S falls once a core unit passes 3 to 7 uA of its 19 to 33. While S is high, an nmos
  follower from VDDH lifts the amplifier's output in place of pulling PB, so the amplifier's own tail is up when the
  start-up lets go. At the operating point VBG and the IB outputs read as before to 1 part in 10^9 (DC deck by hand
  at typ, ss, ff and ss at -40 C).
- ldo: an nmos switch across the filter's resistor, driven by the PG comparator's CO, shorts it while PG is low, so
  CF charges with VBG and VREG follows the bandgap. From PG on the filter works as before; the ldo bench reads the
  same PSRR, phase margin and quiescent current to the printed digit (28.6 / 16.6 / 20.8 dB at ss).
- The LDO state's time-out is 1000 cycles (10 us), over twice the slowest PG of any crossing; the logic bench's late
  PG comes at 12 us.

## Shown by
- ldostart bench at every corner and crossing (signoff sim, schematic): PG at 1.62 to 4.14 us (4.14 us at ss,
  -40 C, VDD 1.14 V, VDDH 3.135 V), rising once everywhere, with VREG at 2.284 to 2.321 V; VREG within 1 % of its end
  value 0.25 to 0.91 us after PG.
- Decks by hand on the same circuit: both supplies from zero in 100 ns on 180 ohm, at typ, ss and ff with -40, 27 and
  125 C and both ends of both supplies (36 runs), PG at 1.12 to 3.66 us, once each, VREG at PG 2.289 to 2.325 V. VDDH
  rising over 20 us at five crossings: PG once, with VREG at 2.260 V or more. VDD, and so EN, rising in 100 ns at 3 us,
  after VDDH: PG 1.5 to 3.7 us after EN at typ, ss, ff and ss at -40 C (1.5 us at ff, where the old design took
  3.2 us). These four ran with a 2 ns step cap: without one, ngspice stopped at bgr's Q3 on the enable edge at ff, in
  the old design as in the new.
- Model bench at ss and -40 C: every placement locks, the slowest in 22.08 us, and no scenario fails; at typ the
  slowest placement locks in 20.47 us (21.61 before) and the design placement in 12.81 us (13.93).
