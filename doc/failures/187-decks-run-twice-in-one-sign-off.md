# 187: one sign-off run made the same decks two and three times

**Seen.** In the clean-clone CI on 54939bb the faults check reran the model bench at typ, ss and ff (549 to 611 CPU
s each as the run's own model bench took), the pump bench at each corner (115 to 125 s) and the logic bench once
(236 s): by those benches' own times some 2300 CPU s, which `make test` did not print, since it summed the benches
alone. Each planted fault changes one cell, but its rerun made every deck of the bench again. The loop bench and the
model bench each ran band 3's decks, a preset deck on bgr and ldo and the model's loop fits (the scan, the two zero
decks, the varactor, gmpump, lpf and settling decks), the loop bench from its band decks' crossing and the model
bench from its lock decks', 1.4 mV of VI apart (0.9605 and 0.9619 V at ss on 25bcf09): 319 CPU s of fits in the loop
bench at ss, and as much again in the model bench.

**Cause.** Each bench ran every deck it reads, although ngspice gives the same result for the same input, and the
two benches placed the same fits at two presets a few millivolts apart, with scans of 12 and 17 cycles.

**Fix.** `sim.run_deck` shares runs within one sign-off run: a deck whose whole input matches one already run takes
that run's files, and `shared.txt` in its folder names the folder that ran it. The input is the deck's text with
each file that it names replaced by the sha256 of its bytes and the netlist by the subcircuits that the deck reaches
in it, the files already in its folder, the start-up file and the simulator; a failed run is kept too and fails
again alike. The runs are kept in `deckcache/` of the sign-off run's output folder, which signoff empties at each
run, and a fault's rerun, whose output folder lies under the run's, uses the same one. The model bench places its
preset deck and loop fits at the loop bench's band decks' crossing (vco.vi_for_frequency), and the loop bench runs
the model's scan of 17 cycles, so at a corner one run of each serves both. make test now prints the faults' reruns
beside the benches, and both sums.

**Shown by.** On the commits of this change before fc1491c, each run held to two cores of an otherwise idle machine
(`taskset -c 0,1 signoff sim ... model --corner ss`): the model bench took 542.6 CPU s, and the lpf fault's rerun of
it (the patch applied to a copy of the project, its output folder under the first run's) took 56.7 CPU s. It made
fit_lpf, fit_lpfz and fit_settle again, the decks that reach lpf, took the other 26 decks' files, and read
phase_margin 27.52 degrees against 73.24 without the patch, so the fault is caught as before. At the loop bench's
crossing the model bench read bandwidth 3.1294 MHz and phase margin 73.2393 degrees at ss, against 3.12934 MHz and
73.2392 degrees at its own lock decks'. Run side by side at ss, the loop and model benches shared the band decks,
the preset deck, the scan, the zero decks and the varactor and filter decks, each bench taking those that the other
had reached first; the loop bench's figures were those of its run before but model_match, 2.80 % against 2.75 % with
the model's longer scan, and settle_bw, 3.15717 against 3.15716 MHz. In the clean-clone CI held to two cores on
fc1491c the faults' reruns took 433 CPU s in all (the lpf fault's reruns of the model bench 57.7 / 62.4 / 55.1 s at
typ / ss / ff, the vimon fault's of the pump bench 4.3 / 3.9 / 4.3 s, the logic fault's 245.4 s), and the three
faults were caught; the loop bench took the model bench's band decks, preset deck and loop fits at every corner (its
fits 1 CPU s at typ).

**Still open.** The benches' own cost. In that CI the benches took 278.0 CPU minutes and the run 145 minutes: the
loop bench 2363 / 2230 / 2775 CPU s against its 1800 s (its two runs some 2190 s at typ), lockdet 1138 / 1171 / 1237
s and the model bench 530 / 569 / 645 s against 300 s. Held to two cores the benches cost more than on eight, where
lockdet took 857 to 894 s in the CI on 54939bb, and 683 s at ss on two cores of its own beside the loop bench on two
others (the loop bench there 2204 CPU s at ss: its ten-cycle and settling runs 850 and 949 s of analysis time on a
core each, its fits 260 CPU s). In the two-core CI lockdet at ss took 1171 s beside lockdet at ff alone, as much as
at typ beside the loop bench's two runs (1138 s), so a third simulation on the two cores is not what costs it; the
cause has not been run down. lockdet's 217 devices are some 30 % of an iteration's loading in the top: an operating
point of the ten-cycle deck at ss took 14.9 ms of loading an iteration with it and 10.3 ms without it (refbuf 2.0
ms, gmpump 1.5 ms, pfd 1.5 ms, the six level shifters 1.3 ms), six decks side by side on six cores. Its toggle
chain, five static master-slave stages of 20 devices, is half of them.
