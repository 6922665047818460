# 86: the lock band's K_P came out 3 to 11 % under vco's

**Seen.** The first model benches with short oscillator decks gave K_P 37.9 (typ) and 36.3 MHz/V (ff), where the
vco decks give 40.6 and 40.9 MHz/V. Each deck read the frequency 0.5 ns after a 0.1 V step of VP, in windows
opening 1 ns after the kick.

**Cause.** Two effects in the same direction. The kick's drift was still near 1 MHz between a deck's first and
second windows 1 ns after the kick, and the frequency 0.5 ns after a VP step had not yet come all the way (at typ,
4.4 MHz up from the lower VI and 3.1 MHz down from the higher one, where vco's two decks from their own operating
points give 4.0 and 4.1 MHz).

**Fix.** The lock band's windows open 1.5 ns after the kick and run 1.2 ns, and the window after a VP step opens
0.8 ns after it. K_P is then within 2.2 % of vco's at typ and 0.6 % at ss and equal at ff.

**Shown by.** The model bench at typ, ss and ff, and the decks' frequencies in 0.47 ns sliding windows, read from
their waveforms.
