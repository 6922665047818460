# 73: a 10 MHz beat misses FLAG at a third of its phases

**Seen.** The lockdet bench (schematic) measures each beat's CMP toggles over one beat period and counts them
over the logic's window at every release time across that period, 0.5 ns apart. A 10 MHz beat gives one toggle a
period and 15 or 16 toggles a window, and 15 at 64 of the 200 release times at typ, 64 at ss and 63 at
ff. FLAG needs 16, so lockdet_beat10 fails at its worst phase at every corner. Beats of 12.5 and 20 MHz give at
least 19 and 31 toggles, and an 8.33 MHz beat at most 14. The chain itself counts to FLAG on the 16th toggle
(lockdet_count) at every corner.

**Cause.** The architecture sets T_win = 1.6 us and N = 5, so f_th = 2^(N-1) / T_win is 10 MHz, the beat of the
row itself. The logic holds RST (LD_RST) for one clock of 10 ns at the start of each window of 160 clocks and reads
FLAG through a two-flop synchroniser, so the chain counts for T_win less three clocks, 1.57 us. A window of 1.57 us
holds 15.7 periods of a 10 MHz beat: 15 toggles whenever the first one falls in the last 30 ns of a period after
RST is released, plus the 1 ns we allow after release and the 0.9 ns from the 16th toggle to FLAG. A beat at exactly
f_th can't flag at every phase with any dead time in the window. The old bench ran one phase and counted over the
whole 1.6 us, so it read 16.

**Fix.** The logic's WIN reset value is now T_win = 1.7 us (code 16), and the full sequencer holds RST for one
clock between windows and samples FLAG at the edge that ends the window, so the chain counts for the whole T_win. A
10 MHz beat then gives 17 toggles a window at most phases and 16 at the worst, with the release guard and FLAG's
delay inside the 100 ns to spare; f_th = 16/T_win is 9.4 MHz, and an 8.33 MHz beat stays at most 14 or 15.

**Shown by.** The lockdet bench at typ, ss and ff: toggles_10mhz (worst phase), toggles_10mhz_best, flag_10mhz and
flag_8p3mhz, counted over COUNT_SPAN in bench/lockdet.py, which follows the logic's window.
