# 196: a return to FLL restarted the PFD and a band that cannot reach never railed

**Seen.** The logic bench on this branch before the fix, bent bands k = 2 with band 3 held at 0.3 of a step: band
3's lowest frequency is 6.4125 GHz, so it cannot reach 6.4 GHz. FLL ran VI past LO, CENTRE found VI back at 0.80,
0.66 and 0.75 V with the pump off, returned to FLL six times, failed CHECK three times on a count 14 MHz off, and
ended in FAIL at 26.7 us. With 0.5 of a step the same loop took 20.2 us to lock.

**Cause.** CENTRE held the PFD and cml2cmos off. Each return started the tri-state PFD from reset, and with the tank
14 MHz off, 0.44 MHz at the PFD, its mean current takes a whole slip (2.3 us) to build up again; one return even
pumped up for some 1 us. VC fell 0.14 V in one run and rose 0.08 V in the next, and never reached LO.

**Fix.** CENTRE keeps PFD_EN and CNT_EN high with EN_FLL low, so that a return to FLL takes up the PFD's phase where
it was.

**Shown by.** The logic bench on this branch: bent_k2_at_0.3 locks on band 4 after one step in 16.8 us, and
bent_k2_at_0.5 in 16.4 us.
