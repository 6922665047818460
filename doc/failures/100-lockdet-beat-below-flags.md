# 100: an 8.33 MHz beat gives two CMP rises a period at one offset to the sampling grid

**Seen.** The lockdet sweep at typ (`make lockdet-sweep CORNER=typ`, schematic, decks of commit d5d62cd) ran every
beat over a whole period at offsets 0, 0.5, 1 and 1.5 dphi. At offset 1 the 8.33 MHz beat gave two CMP rises a
period, so the bench counts 28 to 30 toggles a window and reads FLAG below f_th: lockdet_beat_below is missed at
typ. The other three offsets give one rise and 14 to 15 toggles, as the old bench's one offset did. In that period
bank B held 82.7 mV, just under the trip, and bank A then sampled 107.1 mV. CMP crossed VDD/2 0.01 ns after CKS0
fell, sagged to 0.593 V just after CKS1 rose (1.1 ns later) and crossed VDD/2 again 70 ps after that. At ss the same
kind of second rise came at 12.5 MHz (offset 0) and 10 MHz (offset 1.5), where it only adds toggles. At ff no case
of the sweep gave one. CI's lockdet bench then ran the typ case and missed the row there.

**Cause.** The comparator has no hysteresis and no regeneration (failure note 74). A held sample within a few
millivolts of the trip leaves c1 and CMP between the rails for up to a whole hold (the sweep saw CMP rise from 0.01
to 4.8 ns after the edge), and the handover between the banks' pairs moves CMP back across VDD/2. The old bench ran
one offset a beat and never met this case.

**Whether FLAG rises.** A probe deck at typ (schematic, the sweep's case run for two periods with RST released 2 ns
before them, the chain's nodes saved) gave CMP two rises a period (141.484 and 142.668 ns, 261.512 and 262.711 ns)
but the chain's clock g one (141.489 and 261.487 ns): its first stage q0 rose at 141.731 ns and fell at 261.738 ns.
g is driven from c1 by its own gate and does not follow the 70 ps dip, so the chain counts 14 or 15 a window and
FLAG stays low. The bench's count of CMP rises at VDD/2 is the stricter of the two here.

**Fix.** None to the block, which others depend on in this round. A latch or hysteresis on the comparator output,
timed to the hold, would remove the dip (failure note 74). The bench now counts the rises of g at VDD/2, where it
counted CMP's, in the beat cases, the quiet stretch and the count deck. g clocks the chain's first stage (its master
and slave gates take g and gb, and gb is g inverted), so its rises are the toggles that the chain counts. CMP's
rises are still printed and recorded beside them. Saving g changed the deck code's sha256, so the sweep was rerun
at typ, ss and ff on commit 2c399c8.

**Shown by.** The sweep record at typ, ss and ff (run on 2c399c8, schematic). At typ the 8.33 MHz beat at offset 1
gives two CMP rises a period (141.484 and 142.667 ns) and one of g (141.490 ns): CMP sags to 0.591 V where g stays
above 0.749 V. The case now reads 14 to 15 toggles a window and met. At ss the 12.5 MHz beat at offset 0 and the
10 MHz beat at offset 1.5 give two CMP rises and one g rise, because CMP's fall bounces back above VDD/2 for about
0.4 ns and g does not follow it. Every case at every corner now gives one g rise a period, and every row of the
sweep is met. CI's lockdet bench (signoff sim at typ, ss and ff on commit 3747165, schematic) reads flag_8p3mhz = 0
with toggles_8p3mhz_best = 15 at every corner, and lockdet_beat_below is met.
