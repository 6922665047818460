Design review record
====================

Every finding of the reviews of tally-lock has a row here: the failing case, its severity, the fix taken or the reason
for none, the test or run that covers it, and its state with the run that shows it (bench, corner, commit). A state
from a ``signoff sim`` of one bench or from a hand-run deck says so. Figures are from the schematic netlists unless a
row says otherwise. Severity is *high* where the loop can end unlocked, on a wrong frequency or outside a limit of the
specification, *medium* where a figure can read met when it is not, and *low* for the rest.

The plan
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 20 13

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R1
     - The helper loop had no zero and rang near 260 kHz, so a cold start handed over off frequency.
     - high
     - fllpump drives VI, C_I sits on VC behind R_Z, C2 on VI, BYP_H shorts R_Z in SS mode.
     - fllacq bench at typ (pfd, fllpump, lpf on transistors, oscillator and divide-by-32 a stand-in fitted in the
       same run); the model's cold start and relock at every corner.
     - settles within 1 MHz of 6.4 GHz in 3.10 us from below and 2.80 us from above at typ (fllacq sweep on 62dd429,
       CI's fllacq bench on the slower side in the clean-clone CI on 54939bb). The model's cold start and relock pass
       at typ, ss and ff, the cold start locking in 17.3 / 18.3 / 16.2 us (model bench, same CI, model).
   * - R2
     - A bank count of 50 MHz left a third of band placements unable to reach 6.4 GHz, and the sequencer looped.
     - high
     - 6.25 MHz a count from the TSPC states, the nearer of the bracketing pair, CENTRE twice at most, then CAL_FAIL.
     - logic bench around the model over band-grid offsets, with a CAL_FAIL case.
     - fixed: the logic bench's band grid at six placements from -50 to +50 MHz locks on the band nearest 6.4 GHz,
       and two cases end in CAL_FAIL.
   * - R3
     - Bandwidth was taken as the crossover, so the closed loop could pass 8 MHz.
     - high
     - f_c from the measured gains, bw_mhz the -3 dB point of the closed loop. The first cut aimed at 3.3 MHz;
       to settle within the loop bench's 40 cycles, R_P was raised (failure note 09), which took the closed loop
       over 8 MHz at trim 11 (failure note 82); the operating pump trim is now 01.
     - model bench (bw_mhz, pm_deg) at every corner; loop bench at typ.
     - missed at ff since A_s is read at the lock zero: the model bench at pump trim 01, with the sampler's memory and
       the pump's settling in the sampled loop (signoff sim at typ, ss and ff on afe0944, model), gives 6.36 / 3.48 /
       8.31 MHz at the point nearest a limit and a least phase margin of 71.0 / 73.5 / 69.5 degrees. Band 3 at its
       preset VI at ff is over 8 MHz (failure note 171). The loop gain over the corners is still being retuned (B1,
       P3).
   * - R4
     - Band overlap fell to 14 % at ss with cap_cmim at +10 %.
     - high
     - bands of 1.6 steps at typ, the tank's fixed capacitance in MOS gates.
     - vco bench at typ, ss and ff (osc_overlap), band ends at vimon's worst-case thresholds (case S1).
     - met: least overlap 72.0, 46.1 and 105.0 % at typ, ss and ff.
   * - R5
     - The regulator had no headroom at the ss ripple trough, so its PSRR collapsed.
     - high
     - VREG within 2 %, pass device saturated at 3.110 V in, 17 mA, 125 C.
     - ldo bench at the ss trough (ldo_sat_margin, ldo_psrr_1m/10m/50m); ripple bench with the real loads.
     - saturation met (0.247 V at ss, ldo bench). After the third recorded attempt, with the bias lines decoupled, PSRR
       at ss is 28.5 / 16.6 / 20.8 dB at 1 / 10 / 50 MHz (ldo bench, failure note 152; 28.6 dB at 1 MHz again with the
       bgr of 9e5c8fa, failure note 146). The 50 MHz row is met. The note's analysis shows 40 and 26 dB out of reach
       within the topology under the iq and phase margin rows, so ldo_psrr_1m and ldo_psrr_10m stay printed as unmet.
       The ripple bench is not built.
   * - R6
     - The loss of the reference, which is the logic's clock, was invisible to the logic.
     - high
     - sticky REF_LOST set by refdet, gating EN_SS, EN_FLL, the PFD and the count.
     - logic bench: loss of reference in BIAS, SEARCH, FLL and LOCKED and REF_LOST pulses in every state; the model's
       scenarios refloss, refloss_search and refloss_fll at every corner.
     - fixed in the logic: each step is redone after the loss and the loop locks again (logic bench, model scenarios
       at every corner).
   * - R7
     - The lock detector chattered in lock because its replica sampled on another clock.
     - high
     - replica of both banks on the same clocks, one offset comparator, a saturating flag.
     - lockdet bench at typ, ss and ff (lockdet_quiet, lockdet_beat10, lockdet_beat20).
     - met: in the clean-clone CI on 54939bb no CMP toggle and no FLAG in lock at typ, ss and ff (in-lock sample 13.2
       / 14.0 / 9.9 mV), FLAG at every phase of 10, 12.5 and 20 MHz beats (16, 21 and 33 toggles a window at every
       corner) and none at 8.33 MHz (at most 15 toggles), on the lockdet sweep rerun on 62dd429 with the decision
       latched once a sample (LD1).
   * - R8
     - The helper loaded one phase of div2q, and the load changed at power-down.
     - medium
     - buffered tap with an identical dummy, biased whatever EN_H.
     - tap bench with div2h on the tap, EN_H on and off; the quad bench under mismatch.
     - tap rows met at every corner; quad bench not built.
   * - R9
     - A warm start from mid-window began up to 50 MHz off and slipped about ten cycles.
     - high
     - VC and VI preset to the VI that gives 6.4 GHz on the override band, from the vco bench at that corner.
     - loop bench: init_ferr_mhz (row loop_init_ferr) and init_phase_deg.
     - see the loop rows of the README.
   * - R10
     - Power was taken with the helper running.
     - medium
     - warm start enters LOCKED with the helper off; power over the last 20 cycles.
     - loop bench: power_mw and en_h_max_v over the power window.
     - met.
   * - R11
     - The helper dividers were too slow for the top of the search range.
     - high
     - cml2cmos and TSPC work to 1.0 GHz at ss.
     - divchain bench at 7.2 and 5.8 GHz, every corner.
     - met; the ratio of every interval is within 0.031 input periods at every corner (M2).
   * - R12
     - The whole transistor loop cannot settle within CI's time at every corner.
     - medium
     - the two runs of the specification at every corner; CPU time a bench printed.
     - make test prints each bench's CPU and wall time and their sum.
     - built: the ten-cycle run and the settling run at every corner, typ included, side by side in the loop bench;
       in the clean-clone CI held to two cores on 771b468 the loop bench took 1166 to 1454 CPU s a corner, within
       its 30 minutes, and CI passed in 63 minutes.

A second review of the plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 20 13

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - S1
     - vimon's window (0.7 to 1.8 V) was narrower than the span the oscillator bench judged (0.5 to 2.0 V), so a
       band that passes osc_overlap could still leave 6.4 GHz outside the window, and CENTRE would end in CAL_FAIL.
     - high
     - vimon's thresholds moved to VREG - 1.9 V and VREG - 0.6 V, inside the pumps' 0.5 to 2.0 V compliance; the
       oscillator bench takes every band end at the worst-case thresholds (0.63 and 1.87 V) and a band must span 1.2
       steps there.
     - pump bench (vimon_lo, vimon_hi) and vco bench (osc_overlap, osc_span) at typ, ss and ff.
     - fixed: 1.68, 1.43 and 2.01 steps a band at typ, ss and ff; thresholds within 1.5 mV.
   * - S2
     - A warm start with an override code two bands off locks on 6.2 or 6.6 GHz, and nothing flags it.
     - high
     - after the first window without FLAG the helper is powered and CHECK runs once before LOCK rises.
     - logic bench around the model: warm start two bands off ends flagged as the wrong harmonic.
     - fixed: a warm start on the 31st or 33rd harmonic (counts 991 and 1055) ends with wrong_harmonic set and LOCK
       never high (logic bench).
   * - S3
     - With the reference stopped, the self-biased buffer could idle at its threshold and turn noise and coupling
       into CKR edges that keep refdet from flagging.
     - high
     - CKR comes from its own Schmitt trigger on the coupled input (thresholds about 0.15 V either side of the
       idle level), so a lost reference leaves it at a fixed level; the sampling path keeps its load through a
       dummy driver.
     - lockdet bench: REF stopped low and high with 30 mV pp tones at 37 MHz and 3.17 GHz on REF and 50 mV pp at
       50 MHz on VDD, at typ, ss and ff (refdet_detect, refdet_detect_high, refdet_parked, refdet_quiet).
     - fixed for CKR and refdet. CKS0 and CKS1, and so the logic clock, still chatter after a loss, and the
       refloss bench runs refbuf and refdet on transistors into the logic through d_cosim across such a loss (REF
       stopped 200 ns, low and high in WARM, low in BIAS from reset). The hold gates every enable and LOCK, no
       chattering edge moves the state, and WARM's window and BIAS's time start again on the edges the logic gives
       at typ, ss and ff (refloss_hold).

The first loop
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 20 13

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - L1
     - The top put 4 fF a side on the tank that the oscillator bench left out, and the bench loaded SP/SN and the
       divider outputs with plain capacitors: the loop started 8.7 MHz off.
     - high
     - the tank's output wires are in the vco block; the vco bench loads the tank with its real next stages
       (vcobuf into sspd and, for lockdet, a second sspd with the comparator gates, the sampling clocks held with
       one bank tracking; div2q into both spinebufs with 150 fF a line; div2h on the tap), trimmed behind them
       where the tank moves by 0.04 MHz at most (failure note 51).
     - loop bench at typ, ten-cycle run: init_ferr_mhz (row loop_init_ferr, within 1 MHz).
     - fixed; see the loop rows of the README.
   * - L2
     - fc_est and the lock point came from a run that never locked.
     - medium
     - fit f_c and damping to a phase step of 30 degrees or less with no frequency offset.
     - loop bench at typ; model_match.
     - in part: the model fits f_c (6.20 MHz at typ) and prints its 30 degree phase-step settling (0.32 us); the loop
       bench's own fit to a phase step and model_match are not built.
   * - L3
     - vcobuf's followers run about 0.5 mA a side into the samplers' switched load and may slew.
     - medium
     - about 1 mA a side, or show that A_s holds with the real vco and vcobuf.
     - A_s with vco, vcobuf, sspd and lockdet on transistors at three corners.
     - measured: A_s with vcobuf driving both samplers, the local slope over a 0.2 rad step at the banks' zero, is
       0.188 / 0.123 / 0.246 V/rad at typ / ss / ff; a tank source with the coil's impedance moved it by -2.1 % at
       typ, all through the tank's swing, so the followers do not slew the samples; the vco itself is not in that
       deck.
   * - L4
     - sspd's and lockdet's re-bias resistors are 2.2 times their comments, so each sample carries part of the last.
     - medium
     - size them for the values meant.
     - sampler bench: the share of one sample carried into the next.
     - fixed: R1 and R2 are 6.08 um of rhigh (20 kohm at typ on the kit model) in sspd and in the replica
       (b8c4504), and R3 and R4 were 21.52 and 15.34 um (70 and 50 kohm) until T1 moved the re-bias level to VDD/4
       with 27.7 and 9.17 um (90 and 30 kohm). The lockdet bench's lock deck, run by hand on them at typ / ss /
       ff, carries -6.0 / -6.0 / -5.2 % of a kicked sample into the other bank's next (-10.6 / -10.4 / -10.2 %
       before), with A_s 0.1919 / 0.1252 / 0.2504 V/rad (failure note 155). The model bench's zero decks on them read
       a memory share of -0.058 / -0.060 / -0.047 and A_s 0.1955 / 0.1414 / 0.2316 V/rad (clean-clone CI on 54939bb,
       model), and with their biases from bgr and gmpump's present bias -0.060 / -0.060 / -0.050 and 0.1950 / 0.1395
       / 0.2337 V/rad (idle clean-clone CI on a54c846; failure notes 221, 222 and 241).
   * - L5
     - CKS0 leaves the IP as CLK_CFG with no buffer.
     - medium
     - drive CLK_CFG from its own buffer.
     - loop bench with 200 fF on CLK_CFG.
     - fixed: CLK_CFG is CKS0 through a two-stage buffer of its own in the top, and the loop bench loads the port
       with 200 fF; the samplers, the pump and the logic stay on the internal CKS0.
   * - L6
     - The whole deck at typ ran 64 minutes, a third of it before EN_SS.
     - medium
     - EN_SS at the sixth logic edge (61 ns in place of 81), the run stopped 40 reference cycles after it; CPU time
       a bench printed.
     - make test prints each bench's CPU and wall time and their sum.
     - in part: the whole deck is `make loop CORNER=typ`, outside `signoff run`; CI runs the two runs at every
       corner. See the README for the CPU times of the last run.
   * - L7
     - The oscillator's pushing by VREG was unknown.
     - medium
     - measure K_VREG at three corners.
     - vco bench; the model's supply-jitter estimate.
     - measured at fixed VI and VP by the model bench (-166 MHz/V at typ). The model's supply-jitter estimate is 0.21 /
       0.25 / 0.10 ps pp at typ / ss / ff (model bench on afe0944, model), from the ldo's PSRR deck with a 17 mA and 20
       pF load, not the real blocks. It is an estimate, not the ripple bench's figure.
   * - L8
     - The coil's substrate returns to the global node.
     - low
     - return it through a port.
     - a read of the top for global nodes inside blocks.
     - fixed: coil_pi has a SUB port, tied to the vco's VSS; no block names node 0 for it.
   * - L9
     - With the preset corrected the loop locked, but freq_err over the last 20 cycles was 22 and 25 ppm from a
       124 and 143 degree preset; the sampled phase alternated by 1.7 degrees between the banks.
     - high
     - the REF delay recalibrated for a 45 degree preset; the even-odd difference printed.
     - loop bench at typ: init_phase_deg, freq_err_ppm, bank_alternation_deg; the spur bench's 100 MHz tone.
     - the alternation is in the banks' sampling instants: in a whole run at typ (make loop by hand on the full sequencer, with the same control trace as the last CI run) CKS0 and CKS1 fall 0.80 ps apart
       from an even grid (1.83 degrees at 6.4 GHz against a bank alternation of 1.86), while the tank's crossings
       show no 100 MHz pattern (0.01 ps), read from the run's CKS and tank waveforms; the lockdet bench prints a CKS
       skew of 2.2 ps with equal loads. The spur bench is not built.
   * - L10
     - A warm start at ss from the band decks' VI begins with the tank 5.5 MHz slow in the top, and in the ten-cycle
       run the phase runs 93 degrees past the lock point.
     - high
     - the band decks fed the tank from ideal supply and bias; in the top VREG sits 18.5 mV higher at ss and bgr
       gives 61.7 uA, not 50 uA, each worth 2.9 MHz. A preset deck, the band deck on bgr and ldo, now sets VI
       (failure note 90).
     - loop bench, ten-cycle run at every corner (ten_max_error_deg, ten_ok, init_ferr_mhz).
     - fixed: the ten-cycle runs hold at every corner; see the README. Since failure note 219 the band decks
       themselves take the vco's tail from bgr on transistors.
   * - L11
     - The settling run at ss holds lock with no slip but is 30.0 ppm off over its last 20 cycles.
     - high
     - pump trim 01 (failure note 91); the settling run's VI follows its own VREG (failure note 95). The integral
       path's slow tail is not mended.
     - loop bench, settling run at every corner (settle_freq_err_ppm).
     - in part: the settling run meets it at ss and typ and misses at ff; the whole deck at typ read 23.4 ppm
       (pending loop_freq, failure note 95).

The logic
---------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 20 13

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - G1
     - The REF_LOST hold reaches the state flops unsynchronised, so a state code can split into an illegal one.
     - high
     - synchronise the hold for every synchronous use; every illegal code goes to RESET.
     - logic bench: REF_LOST at every phase of CLK in each state.
     - fixed: a two-flop synchroniser on the hold, the raw hold only gating outputs, codes 11 to 15 back to RESET
       (logic bench: REF_LOST at four clock phases in every state, illegal_state).
   * - G2
     - A loss of reference late in BIAS leaves the sequencer in BIAS for good.
     - high
     - hold the timer at 0 under the hold; compare with greater-or-equal.
     - logic bench: loss in BIAS, SEARCH and FLL.
     - fixed: loss_in_bias, loss_in_search and loss_in_fll each redo their step (timer held at 0, greater-or-equal
       compares).
   * - G3
     - The bank count is not tied to the sequencer and can't reach 6.25 MHz a count.
     - high
     - the meter owns CNT_EN, aborts under the hold, and reads the TSPC states.
     - logic bench: counts aborted and exact to one step.
     - fixed: every count equals the plant chain's edges (8 E less the state, read after a synchronised stop); the
       meter aborts outside SEARCH and CHECK and under the hold.
   * - G4
     - A warm start raises LOCK at once, with no window and no CHECK.
     - high
     - a warm-start state that runs CHECK after the first window (case S2).
     - logic bench: warm start two bands off flagged as the wrong harmonic.
     - fixed: the warm-start state raises LOCK only after CHECK (5.3 us in the logic bench); both wrong harmonics end
       flagged.
   * - G5
     - Before the first clock Verilator gives 0 and Icarus X, and the decks start on bank 0.
     - low
     - start RST_N high and pull it low at 1 ns.
     - cosim smoke and the reset test agree.
     - fixed: the smoke deck starts RST_N high and pulls it low at 1 ns, and reads the reset values at 3 ns, as the
       Icarus reset test does (failure note 67); the loop deck's RST_N is unchanged.
   * - G6
     - Testbench checks that cannot fail.
     - medium
     - check FLAG after its synchroniser, REF_LOST in every state, gate the bench's CNT_CLK.
     - the logic fault of the sign-off configuration.
     - fixed: FLAG is judged after its synchroniser, REF_LOST is tried in every state, the plant's CNT_CLK follows
       CNT_EN; the logic fault (CHECK without its harmonic comparison) fails three cases.

The benches' measurements
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 20 13

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - M1
     - The lock detector's beat is run at one lucky phase.
     - medium
     - sweep the beat's phase, test beats around f_th, require the toggles before FLAG.
     - lockdet bench, worst phase.
     - fixed: each beat's toggles are counted over the logic's window at every release phase, 8.33 and 12.5 MHz beats
       sit either side of f_th, FLAG needs 16 counted toggles (lockdet_count) and the quiet row counts FLAG. The
       sweep found a 10 MHz beat at 15 toggles at a third of the phases over a 1.6 us window (failure note 73), so
       WIN now resets to 1.7 us and a 10 MHz beat gives 16 or 17 at every corner. `make lockdet-sweep` runs every
       beat at four offsets to the sampling grid at each corner and CI runs each beat's worst case (failure notes
       76 and 101). At typ the 8.33 MHz beat gives two CMP rises a period at one offset, which the chain's clock g
       does not follow, so the bench counts g's rises and lockdet_beat_below is met at every corner (failure note 100).
   * - M2
     - The divider count can't tell divide-by-31 or 33 from 32.
     - medium
     - check the ratio from every interval.
     - unit test with ratios 31, 32, 33.
     - fixed: the ratio from the mean interval and every interval (rows divchain_ratio_72 and _58), at most 0.031
       input periods at every corner; unit tests with 31, 32, 33 and 63, 64, 65.
   * - M3
     - The helper-loop settling can't see a limit cycle.
     - medium
     - run past the limit and require the frequency to stay inside.
     - unit test with a limit cycle.
     - fixed: the run lasts 6 us and the frequency must stay inside from the settling time to the end; unit test with
       a 3.8 us limit cycle; 3.55 us at typ.
   * - M4
     - Band ends sat outside vimon's window, and a dead tank read 16 GHz.
     - medium
     - band ends at vimon's worst-case thresholds; a swing under 0.4 V pp or falling by 2 % fails.
     - vco bench at three corners; unit tests of the swing guard.
     - fixed.
   * - M5
     - The tap's spacing sees one of four intervals.
     - medium
     - the worst of the four crossing intervals less 90 degrees.
     - unit tests with a skewed duty and a swapped order.
     - fixed: the worst of the four crossing intervals less 90 degrees, positive where Q is late; unit tests with a
       51.9 % duty and a leading Q; the tap rows met at every corner.
   * - M6
     - None of the measurement guards is tested.
     - medium
     - a failing-input test a guard, worst picks in both orders.
     - pytest.
     - fixed for measure.py and the divchain, fllacq, tap, pump and lockdet benches: a failing-input test a guard and
       worst picks in both orders; the loop and vco benches' worst picks are not yet moved to the shared function.
   * - M7
     - Power came from an unlocked run, and reversed currents read as -45 mW.
     - medium
     - power only from a locked run; a power that is not positive fails.
     - loop bench; unit test with reversed currents.
     - fixed.

The loop at every corner
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 20 13

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - T1
     - Turning on EN_SS and BYP with a zero held input kicked the tank by some 25 degrees and up to 1.2 MHz
       (VP to 1.095 V and VI by -3.35 mV at typ, -6.93 mV at ff), which the model left out.
     - high
     - gmpump keeps its mirrors biased while off and steers their currents between the outputs and a dump node at
       VREG/2, with half-size antiphase dummies on IP and II; lpf's bypass switches get same-type antiphase
       dummies on either side and local gate drivers (failure note 110).
     - pump bench at typ, ss and ff: rows pump_turnon_phase (within 2 degrees of tank phase) and pump_turnon_ferr
       (within 50 kHz).
     - fixed: +0.29 / +0.27 / +0.44 degrees and −5.5 / −3.8 / −15.3 kHz at typ / ss / ff (pump bench, 719e92a);
       G_P and G_I within 1.4 % of before.
   * - T2
     - The model was fitted to a tank the loop does not have: A_s from a typed swing, C_P a typed 0.3 pF, and at ff
       the linear loop closed on band 2 while every loop run is on band 3.
     - high
     - the model bench takes A_s at the swing of the preset deck on bgr and ldo, measures the P and I varactors on
       VP and VI, and closes the linear loop on band 3 at its preset VI and on every band the search can pick at
       both ends of vimon's window, bw_mhz and pm_deg the worst (failure note 116). At ss the window's top put the
       loop at 2.79 MHz, so lpf's R_P and C_I + C2 were scaled by 1.15 together (failure note 117).
     - model bench at typ, ss and ff, bandwidth and phase margin printed for each band at both ends of vimon's
       window.
     - fixed: A_s comes from the zero decks at the falling zero on which the loop locks, with gmpump on the held
       nodes (failure note 170), and gmpump's decks are biased from bgr's IB4 at the top's VREG and held about the
       sampler's held level (failure note 186). The worst of every point is 5.63 / 3.13 / 7.13 MHz and 70.8 / 73.2 /
       69.2 degrees at typ / ss / ff (model bench, clean-clone CI on 54939bb, model).
   * - T3
     - Nothing compared model and transistors: the ten-cycle runs' VP slope was -24, +66 and -38 % off the model's
       A_s G_P R_P at typ, ss and ff. The pump trim reset to 00, where the model put ss at 2.41 MHz.
     - high
     - the trim field is an offset from the operating code 01, so reset and a zero write run at 01 (failure note
       115). The loop bench runs the model's plant (model/sv, in Icarus) from each run's own preset on the model's
       loop fits at the same corner and compares the sampled errors edge by edge (bench/match.py). The VP slope of
       the runs was read 1 ns after each edge, inside the filter's pole, and with T1's kick in the run (failure
       notes 123 and 125).
     - loop bench: model_err_pct at typ (row model_match) and the same comparison printed at ss and ff.
     - met: model_err_pct 3.0 / 2.8 / 2.0 % against the ten-cycle runs and 5.2 / 7.6 / 3.5 % against the settling
       runs at typ / ss / ff, final offsets -1.2 / +1.4 / -1.0 degrees (loop bench, clean-clone CI held to two cores
       on fc1491c, schematic and model). The model's kick of T1 is not modelled, since the turn-on is under half a degree.
   * - T4
     - The ten-cycle run passed with a pump at a third of its gain and with the integral path reversed.
     - medium
     - the ten-cycle run judges VP's slope against A_s G_P R_P (within 25 %, read at the end of each hold from
       the fourth edge) and VI's step against G_I A_s T sum(e) / (C_I + C2) (sign, and size within a factor of two),
       both into ten_ok (failure note 123).
     - loop bench at every corner; unit tests with a third of the gain and a reversed integral path.
     - fixed: ten_vp_ratio 0.82 / 0.80 / 0.94 and ten_vi_ratio 0.81 / 0.65 / 1.14 at typ / ss / ff (loop bench,
       719e92a); unit tests with a third of the gain and a reversed integral path fail the check. At ss the run reads
       0.77 and 0.70 in the clean-clone CI on 86daf0b, 0.874 and 0.540 on 1453a51 and 0.808 and 0.795 on f43f63d (loop
       bench, signoff sim), where the model's sampled loop from the same preset reads 0.92 to 0.97 and 1.01 to 1.04.
       The run's I output delivers half to three quarters of its DC charge a hold, and the cause is not run down
       (failure note 166).
   * - T5
     - The 40-cycle settling run lasted one time constant of the loop's slowest mode (170 to 190 ns), so loop_freq
       read the tail's turning point (34.9 ppm at ff).
     - high
     - both runs start at t = 0 in the warm-start state (a bench wrapper of the logic, the tank started by an
       initial condition), and the settling run lasts 80 reference cycles at a 20 ps step (failure notes 120 to 122,
       126).
     - loop bench's settling runs at typ, ss and ff (loop_freq over the last 20 of 80 cycles).
     - met: 2.5 / 7.7 / 3.7 ppm over the last 20 of 80 cycles from presets of 45.6 / 46.9 / 44.8 degrees, no slip
       (loop bench, 719e92a).
   * - C1
     - The CML tails take bgr's PTAT currents into rppd loads, so the swing follows temperature: spine 247 / 314 /
       410 mV pp single-ended at ff / typ / ss, and div2q's data pairs reach Vbc +0.40 V at ss.
     - high
     - to come with the bias over temperature: CML tails from a VBG/R current with an rppd R matched to the loads.
     - quad bench: spine swing at every corner and both temperature ends, div2q's largest Vbc printed.
     - fixed: bgr's CML outputs are VBG across R_ref, 40 series units of div2q's load rppd, and feed div2q, both
       spinebufs and both div2h (9cecb85); the tap and dummy loads swing 0.3 V (1a4681a, failure note 145); a branch
       of its own keeps bgr's CML mirror diode on (9e5c8fa, failure note 146). The tap bench with bgr on transistors
       from the corner's 3.3 V input and VREG at the corner's edge gives a spine swing of 300.9 / 298.0 / 303.5 mV at
       typ / ss / ff (27, 125 and -40 C; clean-clone CI on 54939bb, and the same in the idle clean-clone CI on a54c846),
       where the blocks of 86daf0b gave 311 / 407 / 246
       mV (failure note 142). The project's row spine_swing holds it within 270 to 330 mV. The largest Vbc of div2q
       and the spinebufs is 0.324 / 0.321 / 0.327 V, on the spine buffer's input pair, and no row holds it. The
       divchain bench counts exactly at every corner (same run). The quad bench is not built (Q1 of the loop's
       margins).
   * - C2
     - The oscillator pair's bases and opposite collectors share VREG in DC, so at ss 125 C the pair saturates
       each cycle (Vbc +0.63 V).
     - high
     - to come with the bias over temperature: AC-coupled bases (about 0.3 pF cap_cmim, rppd bias some 0.4 V under
       VREG).
     - vco bench: largest Vbc and the swing at every corner and both temperature ends.
     - fixed: the pair's bases are AC-coupled through 0.3 pF of cap_cmim and biased through 10 kohm of rppd from a
       divider at 0.84 VREG, with 214 fixed MOS units a side (8acc07f). The vco bench's pair decks on bgr and ldo
       give the largest Vbc as 0.141 / 0.165 / 0.073 V at typ / ss / ff, the worse of the 6.4 GHz point (0.074 /
       0.040 / 0.041 V at 1.050 / 1.213 / 0.925 V pp) and the band end of largest swing (1.189 / 1.472 / 0.991 V pp),
       where the vco of 86daf0b reached +0.543 / +0.624 / +0.480 V at the lock point (clean-clone CI on 54939bb, and
       the same with the bench's biases from bgr in the idle clean-clone CI on a54c846; failure note 147). The project's row vco_vbc holds it at 0.3 V. The start-up deck's small-signal envelope
       grows by 6.66 / 5.26 / 8.19 per ns, and the start from the loop's initial condition holds its swing at every
       corner (same run, failure note 150). The noise budget's oscillator share is not built.
   * - C3
     - The regulator's PSRR at ss is set by the pass device's own gds (15.1 / 10.4 / 21.4 dB at 1 / 10 / 50 MHz), and
       the bias lines carry 8 to 22 % of the ripple at 1 MHz.
     - medium
     - to come with the bias over temperature: decouple the bias lines, then the ripple bench with the real loads
       judges supply_jitter; the PSRR rows take their third recorded attempt.
     - ripple bench at ss; ldo bench's PSRR rows.
     - in part: the bias lines are decoupled (2 pF on PB, PC and NB, 10 pF on NC) and the pass gate is held at VDDH
       until NC is up (1d1f6bb, failure note 153). The third recorded attempt gives 28.5 / 16.6 / 20.8 dB at 1 / 10 /
       50 MHz at ss (ldo bench, failure note 152), and its analysis shows the 1 and 10 MHz rows out of reach within the
       topology, so both stay printed as unmet. PG now compares against VBG ahead of the reference filter and first
       rises with VREG at 2.241 / 2.260 / 2.228 V at typ / ss / ff (ldo bench, 01474ff, failure note 154), which the
       project's row ldo_pg_level holds at 2.2 V or more. The idle clean-clone CI on a54c846 reads 28.6 / 16.6 / 20.8
       dB at ss and PG at 2.242 / 2.260 / 2.228 V. The ripple bench is not built, so supply_jitter is not judged.
   * - H1
     - A warm start on the 31st or 33rd harmonic ends in CAL_FAIL and never reaches LOCKED.
     - high
     - a warm start's code is a preset (CTRL.warm alone), not an override: a CHECK that finds the count off the
       harmonic starts the cold path from SEARCH, the third failed CHECK goes to FAIL, and wrong_harmonic stays set.
       With override set too the code stays and the run ends in FAIL, as an override means.
     - logic bench: warm starts on both wrong harmonics, with and without the override.
     - fixed: both warm starts end LOCKED at 6.4 GHz with wrong_harmonic set; with the override both end in FAIL
       with LOCK never high (logic bench, clean-clone CI on 31e885c).
   * - H2
     - LOCK can rise with the tank 55.5 MHz off when FLL ends on its timer.
     - high
     - FLL ends when lockdet's CMP, synchronised, has not toggled for 0.5 us (5 us its time-out); CHECK runs a lock
       window beside its count and passes only on both; FLAG ends CHECK, WARM and LOCKED at once; CHECK's tolerance
       is 4 counts (25 MHz) at W = 128, an eighth of the 32 counts to the next harmonic, never under 2 counts; FLL
       also ends once LO or HI has held for 0.5 us, and CENTRE steps on that side; a CENTRE step is followed by
       PRESET, 1.2 us of PRE, so the next FLL does not slew from the rail (failure notes 138, 141).
     - logic bench: bent band curves (1.2 band steps between vimon's worst-case thresholds, two bends, 6.4 GHz at
       each tenth of a band step), LOCK checked against the tank's frequency at every logic cycle in every case.
     - fixed: LOCK never high more than 0.06 MHz from 6.4 GHz outside the detector's response to a bench move;
       the bent placements lock in 12.5 to 16.0 us, and the four that need a CENTRE step in 18.7 to 20.0 us (logic
       bench, clean-clone CI on 31e885c).
   * - H3
     - A WIN write during a count breaks calibration.
     - medium
     - W latched once for the whole calibration, SEARCH through CHECK; T_win still acts at once.
     - logic bench: WIN written to 0 mid-count in SEARCH and in CHECK.
     - fixed: both lock on the nearest band with neither wrong_harmonic nor cal_fail (logic bench, clean-clone CI
       on 31e885c).
   * - H4
     - A reset before the clock runs does not reset.
     - medium
     - RST_N asserts every flop directly, its release through two clock edges; outside synthesis the reset is held
       released for the first picosecond, so a RST_N low from t = 0 reaches every flop; the hold takes the reset
       (failure note 139).
     - logic bench: reset traces with no clock during reset (RST_N low from t = 0, a pulse from t = 0, a pulse
       after a high start) in Icarus, failing on any unknown output, and the same stimulus in Verilator compared
       cycle by cycle.
     - fixed: 0 unknown outputs, 0 failed checks and 0 differing cycles in each mode (logic bench, clean-clone CI
       on 31e885c).

The amended plan
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 20 13

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - A1
     - A regulated swing can't meet the Vbc row while the bases sit on the opposite collectors in DC.
     - high
     - AC-coupled bases; an amplitude loop only on top of the level shift.
     - vco bench, with C2.
     - fixed with C2: AC-coupled bases and no amplitude loop. The largest Vbc is 0.164 V at ss on the band end of
       largest swing, 1.471 V pp (vco bench, failure note 147), so the swing is not capped at 0.6 V pp.
   * - A2
     - FLL's settled test had nothing to measure it with: a 6.25 MHz count stops the PFD's feedback edge.
     - high
     - FLL ends when lockdet's CMP has not toggled for 0.5 us, 5 us its time-out, no count in FLL.
     - logic bench, with H2; model bench's cold start at every corner.
     - fixed: FLL ends after 2.0 / 4.3 / 3.6 us in the model's cold start at typ / ss / ff (its scenario rerun
       with a state trace on each corner's fitted plant from the model bench on b220781, whose rtl/ is that of
       31e885c); FLL's quiet test has not been run on transistors.
   * - A3
     - The loop runs can't start at t = 0 with the logic in d_cosim: EN_SS comes 51 to 61 ns in, after reset, a
       CTRL write and PG.
     - medium
     - tb/tally_logic_warm.sv wraps the logic for the loop bench alone and sets its flops in WARM at t = 0; EN_SS
       and BYP rise with its first evaluation, 0.1 ns in (failure notes 120, 121, 126).
     - loop bench at every corner.
     - fixed: both runs start at t = 0 at every corner; the logic bench and the reset test run rtl/ as it comes
       out of reset.
   * - A4
     - The CPU budget did not close (165 CPU minutes of caps against 150, the loop bench nearer 31 minutes a corner,
       a 1 MHz ripple transient some 50 minutes).
     - high
     - the loop bench's runs start at t = 0 and run side by side; the lockdet bench runs the worst cases of its
       recorded sweep and the fllacq bench the slower side of its own (`make lockdet-sweep`, `make fllacq-sweep`,
       checked by netlist and deck checksums).
     - make test prints each bench's CPU time and the sum; one clean-clone CI held to two cores.
     - in part: the clean-clone CI held to two cores on 31e885c passed in 76 minutes with the benches at 139.3 CPU
       minutes. The clean-clone CI held to two cores on fc1491c passed in 145 minutes with the benches at 278.0 CPU
       minutes and the faults' reruns at 7.2, which the benches' own times put at some 38 before runs were shared
       within a sign-off run (failure note 187). Over their caps: the loop bench (2363 / 2230 / 2775 s at typ / ss / ff against 1800),
       lockdet (1138 / 1171 / 1237 s), the model bench (530 / 569 / 645 s), fllacq (653 s at typ), refloss (318 s
       at typ) and divchain (305 / 349 s at ss / ff) against 300 s; see P1 of the plan amended for the margins and
       the pending item ci-cpu-time. Runs are no longer shared (R2 of the start-up and the benches' reproducibility):
       in the idle clean-clone CI on a54c846 on eight cores the benches took 117.3 CPU minutes and the faults'
       reruns 22.0, with fllacq (382 s) and the model bench at ss and ff (316, 326 s) over 300 s; no two-core CI has
       run since.
   * - A5
     - The lock-time budget left out the lock window, leaving 1.8 us to the 20 us row.
     - medium
     - the cold path's lock window runs during CHECK's count, FLL ends when settled, and counts after the first of
       a search wait 0.1 us; the first waits 2 us, since PRE is slower on transistors than the plan assumed
       (failure note 141).
     - model bench's cold start at every corner.
     - met: 17.3 / 18.3 / 16.2 us at typ / ss / ff against 20 us (model bench, clean-clone CI on 54939bb, model),
       some 1.1 to 1.4 us later than before because PG now waits for VREG (failure note 154). The stretch row's 10 us
       is missed, and LT1 of the loop's margins gives placements that take longer.

The loop's margins
------------------

This review measured a clean clone of 86daf0b (schematic). Its S1 and S2 are its own, not those of the second
review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 20 13

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - LT1
     - The lock_time row takes the cold start at design values only. Where 6.4 GHz needs a CENTRE step, the logic
       bench's bent-band cases lock in 18.7 to 20.0 us at typ (4 of 20 placements), and ss adds about 2.7 us to every
       cold start, so those placements pass 20 us there.
     - high
     - lock_time as the worst cold start over band placements at each corner, CENTRE cases included; PRE through
       transmission gates, search counts as coarse as the choice of the nearer band allows, CENTRE through the fast
       PRE; at most 17 us everywhere.
     - model bench: lock_time at the worst placement at every corner, the placement printed; logic bench: every case's
       lock time.
     - open: the model bench's lock_time is now the worst of 24 placements at each corner (every fifth of a band
       step out to ±0.5 on the fitted bands and at skew 1, every tenth at skew 2), with the placement printed:
       21.7 / 22.6 / 19.4 us, each a CENTRE case, against 12.3 / 15.8 / 13.8 us at the design placement (failure
       notes 205, 206). The search counts over W/4, FLL ends on 1 us of quiet after a toggle, HANDOVER takes 50 ns
       and a time-out beside a rail steps the band (195, 210); the logic bench prints each of its 126 cases' lock
       times, the worst 19.6 us. Left: some 5 us of FLL on the band that cannot reach, the 1.2 us PRESET through
       VB's divider while lpf's own reference (P5) is out, and a second FLL to its time-out.
   * - B1
     - The bandwidth kept 7 % margin at ss and 11 % at ff in a model without the sampler's memory and the pump's
       settling over a hold, and with them the review's linear loop put ff about 3 % from 8 MHz. A_s spans 0.12 to 0.21
       V/rad over the corners, so the loop gain spans ×1.7.
     - high
     - the memory and the pump's settling fitted from short decks and judged in the sampled loop; the loop gain held
       within about ×0.8 to ×1.25 of typ, so that bandwidth and phase margin keep 10 % margin at every band point; the
       transistor loop's own gains identified from each settling run, with the bandwidth they give.
     - model bench at three corners (bw_margin_lo, bw_margin_hi, pm_margin); loop bench: settle_bw at three corners; a
       failure note on the VP and VI ratios.
     - met: bandwidth, phase_margin, bw_margin_lo, bw_margin_hi and pm_margin are met at every band point and
       corner: 4.69 to 5.26 / 3.37 to 3.78 / 6.43 to 7.08 MHz and at least 70.0 / 71.6 / 68.4 degrees at typ / ss / ff
       (model bench, idle clean-clone CI on a54c846, model). Three recorded attempts on bw_margin_lo had missed it
       (failure notes 174, 175, 176; 186); with the benches' biases from bgr bw_margin_hi missed at ff too (7.73 MHz).
       gmpump's R_D was then rhigh, 14.2 um, whose corner and temperature coefficient raise G_P R_P at ss against ff, with
       10 uA half tails, a 1.5 um pair and 4 um bank switches (failure note 240; T1 replaced it): the ff to ss ratio of the loop gain is
       1.75 (4.76 against 2.73 MHz/rad), where it was 2.04 on the biases from bgr, and the common factor on both pump
       gains that keeps the margin rows is 0.983 to 1.014. A_s is 0.1950 / 0.1395 / 0.2337 V/rad. The identification
       gives settle_bw 4.83 / 3.17 / 6.51 MHz with the P path at 0.88 / 0.95 / 0.93 of the model's and the I path at
       1.03 / 0.16 / 0.68 of it (loop bench, same run: the whole deck at typ, the settling runs at ss and ff); the I
       path's shortfall in the settling runs is not run down (failure note 166), and the ten-cycle VP and VI ratios are
       explained in failure notes 166 and 178.
   * - M8
     - The model settled 5.9 degrees off the whole deck at typ, because the comparison's plant took V_B from an lpf fit
       at a typed VREG of 2.5 V where the run's VB is some 11 mV higher. Most of that run's 8.2 % was this offset.
     - medium
     - the plant in the comparison takes VREG and V_B from the run's own operating point, as it takes the preset; the
       final offset printed.
     - loop bench: model_err_pct at three corners and on the whole deck, with the final offset.
     - fixed: every loop deck writes lpf's VB, the comparison takes VREG and V_B from the run's own operating point
       and prints the final offset (ca243b2, failure note 167), and gmpump's decks take VREG from the ldo or the
       preset deck (failure note 186). The ten-cycle runs read model_err_pct 3.0 / 2.8 / 2.0 % with final offsets
       -1.2 / +1.4 / -1.0 degrees at typ / ss / ff (loop bench, clean-clone CI held to two cores on fc1491c). The
       whole deck now runs in CI at typ, its errors taken from the samplers' zero (failure note 236): model_err_pct 3.2
       % with a final offset of +1.2 degrees over its 40 cycles, and the ten-cycle runs 1.6 % (+0.3 degrees) at ss and
       4.3 % (-2.4 degrees) at ff (idle clean-clone CI on a54c846).
   * - S1
     - The lockdet and fllacq records' sums left out the corner header, the kit's model files, ngspice and the sweeps'
       own constants, so a changed temperature, model section or sweep constant still passed. CI's lockdet bench scaled
       its count deck by the recorded A_s and never compared the A_s that it fits.
     - medium
     - sums over the header's text, the model files, the simulator and the constants; CI compares its own A_s and
       in-lock sample with the record's within 2 % and scales the count deck by its own A_s.
     - unit tests: a changed header, model file, netlist and sweep constant each fail the check.
     - fixed: the sums are built with their unit tests (ff7a9d9, 238d5fe, 943d74c), and CI compares A_s and the
       replica's in-lock sample at the banks' zero within 2 % (failure note 160). Both sweeps were rerun on 62dd429
       at every corner they record; in the clean-clone CI on 54939bb the lockdet bench read A_s -0.08 / -0.51 / -0.19
       % and the in-lock sample +0.12 / +1.49 / -0.57 % from the record at typ / ss / ff. Since then the lockdet sweep
       ran in full at every corner on e6d2280 and 79315d4, and last on 513e8c8, where only the count deck and the
       tank's decks ran again and the rest is the 79315d4 runs of the same deck texts (failure note 234); the fllacq
       sweep last ran at typ on 69603d9 (failure note 220). In the idle clean-clone CI on a54c846 the lockdet bench
       read A_s +0.02 / -0.38 / -0.10 % and the in-lock sample -0.05 / +1.49 / -0.60 % from the record.
   * - S2
     - The lockdet bench drove vcobuf at a tank swing typed per corner, and the vco was not in its sums, so the
       oscillator's change (C2) would leave the record stale while CI read it as current.
     - medium
     - the swing from a vco deck in the same run, with the vco in the sums; both sweeps rerun after the change.
     - lockdet bench at three corners after the vco change.
     - in part: the sweep takes the swing from the loop bench's preset deck on bgr and ldo and sums coil_pi, vco,
       div2q, spinebuf, div2h, bgr and ldo (943d74c, failure note 161). It was rerun at typ on 943d74c (1.0857 V pp,
       every row met), at ss on 3d75bfb (1.2478 V pp, the lock deck unsettled, failure note 162) and at ff on 54abebb
       (0.9565 V pp, the sweep's count deck without FLAG, failure note 163). Those runs predate the AC-coupled bases,
       the re-bias resistors and the latched decision. The sweep then ran at every corner on 62dd429 and, with the
       benches' biases from bgr, in full on e6d2280 and 79315d4 and last on 513e8c8 (S1 above): 1.0503 / 1.2127 /
       0.9208 V pp at typ / ss / ff, every lockdet row met.
   * - D1
     - The README's loop table said that its figures came from the same CI run as the results table, while its
       ten-cycle rows came from an earlier run.
     - low
     - every figure names the run that made it; the datasheet is generated from sign-off's values, so none is copied by
       hand.
     - make datasheet.
     - in part: every figure of the README's results and loop tables is from the one idle clean-clone CI on a54c846,
       and its CPU figures name that run. The datasheet is not built (``make datasheet`` exits non-zero and names its
       pending item).
   * - H5
     - A cold start can end in CAL_FAIL where 6.4 GHz lies just inside a band's reach. With straight bands placed so
       that 6.4 GHz sits about 0.1 V inside vimon's window, FLL's VI, which carries the helper pump's I R_Z offset,
       overshoots past LO or HI while VC stays inside, CENTRE steps the code, and the next band does the same (6
       placements over typ, ss and ff, and 2 more). These placements locked before the rail exit of b220781.
     - high
     - CENTRE judges the rail on VC, or on VI once the helper's offset has settled, waits some 0.2 us and steps only if
       the rail still holds; otherwise back to FLL.
     - logic bench: the band grid at every fifth of a band step out to ±0.5, at the typ, ss and ff band steps, each
       locking.
     - fixed: CENTRE turns the helper pump off and judges LO and HI after 0.3 us, stepping only on a rail that
       still holds (failure note 195); the logic bench's straight grids at the typ, ss and ff band steps, every
       tenth of a step out to ±0.5 at trims 00 and 01, all lock, where the ff grid at ±0.5 ended in FAIL before.
   * - H6
     - FLL can end before the loop has pulled in. At an ff band step with 6.4 GHz at +0.2, FLL ends on CMP quiet with
       VC still 0.15 V from VI, CHECK's 25 MHz tolerance passes, and LOCK rises with the tank 4 to 10.5 MHz off; the
       loop ends 37 ppm off.
     - high
     - quiet for longer than R_Z C_I (about 2 us), or VC within a set distance of VI, before FLL ends; CHECK's
       tolerance below f_th.
     - logic bench: that placement, LOCK never high more than 1 MHz off.
     - fixed: FLL needs a toggle and then 1 us of quiet, CHECK passes within one count and only after 1 us of CMP
       quiet, and a time-out beside a rail steps the band (failure notes 197, 210); the logic bench's worst LOCK is
       0.019 MHz off (logic_lock_off) and the model bench's 24 placements at most 0.04 MHz off, where the model at
       ss had raised LOCK 10.6 MHz off at skew 2, -0.5 on the sequencer before 210.
   * - H7
     - A dead lock detector lets LOCK rise off frequency. With CMP stuck, and FLAG dead with it, FLL ends after 0.5 us
       of quiet and CHECK passes on its count tolerance alone: LOCK is high with the tank 14 to 20 MHz off for up to
       1787 cycles (6 of 22 placements on the typ and ff grids).
     - high
     - CHECK's count tolerance below f_th (one count at W = 128); a STATUS bit when CMP never toggled through FLL.
     - logic bench: CMP stuck low and high from power-up; LOCK never high more than one CHECK count off, and the status
       bit set.
     - fixed: cmp_silent (BANK bit 4) is set when an FLL run from mid-window ends with no CMP toggle, and FLL's quiet
       test needs a toggle first (failure note 198); with CMP stuck low or high the logic bench sets it and
       LOCK is never off frequency (logic_fault_lock_off 0 MHz).
   * - H8
     - A detector that flags in every window makes LOCK pulse for ever. With comparator glitches every 50 ns on
       average, entering LOCKED clears the CENTRE and CHECK retry counts, so LOCK rises 11 to 14 times in 100 us with
       no STATUS flag.
     - high
     - a sticky lock-lost status bit, and the retry counts kept until LOCKED has held for several windows, then FAIL.
     - logic bench: dense CMP glitches; STATUS shows the loss and the retries stop within 100 us.
     - fixed: lock_lost (BANK bit 3, sticky, write 1 to clear), and a FLAG before LOCKED has held four windows counts
       as a failed CHECK, so the retry counts survive (failure note 198); with CMP glitching or chattering the logic
       bench reaches FAIL with LOCK never high and no step after.
   * - Q1
     - The quadrature row misses under mismatch at ss. A deck of div2q clocked from the tank's swing, its tap on div2h
       and both spinebufs on 150 fF a line, with the kit's mismatch and seeds 1 to 30, gave a spacing error σ of 1.16 /
       1.76 / 0.81 degrees at typ / ss / ff and -3.20 degrees worst at ss (7 of 30 samples over 2 degrees), nearly all
       from npn13G2 mismatch.
     - high
     - average the pairs' mismatch with more device instances in parallel, steepen the crossings or degenerate the
       pairs, and show every sample inside 3 degrees at every corner.
     - quad bench, 30 samples at three corners: mean, σ and worst spacing beside the row, each sample's worst pair
       named.
     - open: the quad bench is not built, and no mismatch run has been made on the CML bias of C1.
   * - LD1
     - lockdet's comparator was a continuous-time pair on the held sample, with both banks' pairs on in the non-overlap
       gap, so near its trip CMP could rise twice on one sample: at ff the 12.5 MHz beat counted 42 toggles where 21
       are meant. A doubled count near the trip moves f_th and gives FLL's quiet test toggles that no beat made.
     - medium
     - the decision latched once a sample, so that a sample gives one edge at most.
     - lockdet bench: the 12.5 MHz case counts 21 at every corner; the sweep rerun.
     - fixed in lockdet (df3903c, failure notes 156 and 157): flop A latches bank A's decision as CKS1 falls, flop B
       bank B's as CKS0 falls, and CMP is their XOR, so it moves once a sample at most. The lockdet sweep was rerun
       at every corner on 62dd429, and CI's lockdet bench counts 21 toggles a window on the 12.5 MHz beat, 16 at 10
       MHz and 33 at 20 MHz at typ, ss and ff (clean-clone CI on 54939bb; 42 at ff before). The sweep last ran at every
       corner on 513e8c8 (failure note 234), and the idle clean-clone CI on a54c846 counts the same 21, 16 and 33 at
       every corner. The model reads CMP a
       sample later (c4b308a, 8fab5f4).

Also found: the register map says that LDO goes to WARM with warm and override set, while the logic needs warm
alone. The register map still says so.

The plan amended for the margins
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 20 13

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - P1
     - The CPU budget does not close once every remaining bench is in: the benches took 139 CPU minutes in the two-core
       run on 31e885c, and quad, div2q's own configuration, budget, spur, ripple and flow bring the sum to some 230 to
       250 against 200.
     - medium
     - a CPU table for the remaining benches in the plan, each with its cap; mismatch samples in the lock state only,
       div2q clocked from a source at the tank's level and impedance; the ripple bench linearised in CI, its transients
       a recorded make target.
     - make test prints each bench's CPU time and their sum; one clean-clone CI held to two cores.
     - open: the clean-clone CI held to two cores on fc1491c passed in 145 minutes, the benches at 278.0 CPU minutes
       and the faults' reruns at 7.2. A run whose whole input has already run in the same sign-off run is shared, so
       a fault's rerun makes only the decks that its patch reaches (the lpf fault's rerun of the model bench 55 to 62
       CPU s a corner), and the loop and model benches share band 3's decks, the preset deck and the loop fits
       (failure note 187). The runs at typ take the operating-point deck's nodeset first, where their own operating
       point failed after 139 and 48 s. Cut before: the runs find their own operating point elsewhere (180), refloss
       at 50 ps (181); each further cut that was tried moved a figure (180, 183). What is left is the cost of an
       iteration on the transistor decks: the loop bench's two runs alone took some 2190 CPU s at typ, about 13 ms
       an iteration, and lockdet's 217 devices are some 30 % of an iteration's loading in the top (187). The same
       decks cost up to 1.6 times as many CPU seconds at one hour as at another on this machine: lockdet at ss took
       683.5 and 1068 CPU s on 2026-12-21, held to two cores each time with the same decks to the byte and the same
       120322 iterations in its ci deck (188). That spread, not the core count, is what set the two-core CI apart
       from the eight-core one (lockdet 1138 to 1237 s a corner against 857 to 894 s on 54939bb). signoff's start-up
       file already held each simulation to one thread. Since then the deck cache is gone (failure note 211), every
       fault's rerun runs its bench whole, the whole deck runs at typ, and lockdet runs at T_vco/12 (failure notes 229
       to 231); the idle clean-clone CI on a54c846 read 117.3 and 22.0 CPU minutes (V4 of the plan amended for the
       start-up and the benches).
   * - P2
     - A linearised 1 MHz ripple point would see VREG alone, while ripple also reaches the oscillator's tail through
       bgr: IB0 is a PMOS mirror on VDDH, and IBT's filter passes 95 % at 1 MHz.
     - medium
     - the linearised point adds the same run's IBT ripple times df/dIBT (two decks at ±2 % of IBT), with signs, and
       the lpf's coupling of VREG into VP and VI; CI fails when its figure is more than 20 % from the recorded
       transient.
     - ripple bench at ss (supply_jitter), against the transient that ``make ripple`` records.
     - open: the ripple bench is not built. IB0 is a CML unit of bgr, VBG/R_ref on the CML mirror on VDDH (T1).
   * - P3
     - The loop-gain window contradicted the margin target: at ×1.22 of typ, inside ×0.8 to ×1.25, the linear loop with
       a 0.19 memory gave 7.41 MHz against 7.2, and K_I spans 40 to 182 MHz/V over the band points, outside any such
       window.
     - high
     - the acceptance is f_3dB, with the memory and the pump's settling in, within 3.3 to 7.2 MHz and a phase margin of
       at least 55 degrees at every band point and corner; the loop-gain spread (about ×0.75 to ×1.12 of typ) is the
       means, not the test.
     - model bench at three corners: bw_margin_lo, bw_margin_hi and pm_margin over every band point.
     - met: the acceptance is built as the rows bw_margin_lo (3.3 MHz), bw_margin_hi (7.2 MHz) and pm_margin (55
       degrees) over band 3 at its preset VI and every band the search can leave the loop on at both ends of vimon's
       window. In the clean-clone CI on 54939bb (model bench, model) pm_margin and bw_margin_hi were met and
       bw_margin_lo missed at ss, 3.13 MHz. With gmpump's R_D of rhigh (B1, failure note 240) all three are met in the
       idle clean-clone CI on a54c846: 4.69 to 5.26 / 3.37 to 3.78 / 6.43 to 7.08 MHz and at least 68.4 degrees. The memory is -0.05 to -0.06, not 0.19 (failure
       notes 165, 170).
   * - P4
     - ``.noise`` at held phases gives the wrong weights if only the tank's nodes are held. With the bases AC-coupled
       the operating point opens the coupling caps, the pair splits the tail evenly at every phase and the tail's noise
       drops out as common mode; 16 phases 22.5 degrees apart also miss the ±5 degrees around each crossing where both
       devices conduct.
     - medium
     - every node of the cycle's state held at its transient voltage (tank, emitters, bases and their coupling nodes,
       varactor gates); phases about 1 degree apart within ±15 degrees of each crossing, the share shown to move under
       5 % when the step halves.
     - budget bench at three corners: jitter_rms_ps (an estimate) and each source's share.
     - open: it belongs to the noise bench, which is not built. The bases have been AC-coupled since 8acc07f (C2), so
       the case applies.
   * - P5
     - PRE's speed is set by VB's divider, not by its switches: 4.0 kohm and 93.5 pF give 0.37 us at typ and 0.46 us at
       ss, 1.9 us to settle within 10 mV from a rail, and the divider is 54 % of R_P. Faster switches alone bring the
       ss CENTRE cases only to 15.6 to 16.9 us.
     - medium
     - a preset reference of its own (some 0.7 kohm, on only with PRE) through transmission gates, R_P's divider left
       as it is; the fllacq sweep rerun after the lpf change and again after the layout.
     - ``make settle`` at three corners (PRE from each rail); the logic bench's lock times; the fllacq sweep.
     - open, one attempt: a 0.55 kohm divider of PRE's own, switched at its head, through transmission gates of 60u
       on VC and 4u on VI brought VC and VI from either rail to within 10 mV of V_B in 0.31 / 0.41 / 0.23 us at typ /
       ss / ff (``make settle``, schematic, time constants 58 to 88 ns), with the reference within 0.65 mV of V_B and
       VI's drift with PRE low unchanged at ss; the pump, fllacq and model benches passed on it. The loop bench's
       settling run at typ then found no operating point, with the nodeset or at any VI offset, where the same deck
       converges with today's lpf, so lpf is unchanged and the sequencer keeps its PRESET and first SETTLE times.

The start-up and the benches' reproducibility
---------------------------------------------

This review measured a clean clone of c418e99 on an idle eight-core machine with an empty HOME (schematic). M9 and LT2
belong to the start-up and calibration issue and are not built here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 20 13

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - D2
     - The README's main job did not run: ``make loop CORNER=typ`` on a clean clone found no operating point for the
       whole deck and exited 2. Its operating-point deck left the tank free, where the ten-cycle run's held it, since
       separate code wrote the two decks.
     - high
     - at typ CI runs the whole 40-cycle deck, which is ``make loop CORNER=typ``; at ss and ff the ten-cycle deck is
       the same deck stopped at 10 cycles, from the same writer and the same operating-point deck; the deck pieces that
       several benches write in one library module below the benches.
     - loop bench at typ in CI; ``make loop CORNER=typ`` on a clean clone, recorded in *The whole loop deck at typ*; a unit
       test that the two decks differ only in their stop time; a unit test that no bench's imports reach another
       bench.
     - fixed: the whole deck's operating point holds the tank (failure note 235) and the errors are read from the
       samplers' zero (236); one function writes the whole and the ten-cycle deck, and the library modules top.py,
       detector.py, pump_decks.py, ldo_decks.py, fits.py and testbench.py hold what several benches write (211).
       In the idle clean-clone CI on a54c846 the loop bench at typ ran the whole deck: locked with no slip,
       8.8 ppm over its last 20 cycles, 44.9 mW, model_err_pct 3.2 % with a final offset of +1.2 degrees, in 1484 CPU
       s. ``make loop CORNER=typ`` on a clean clone of a54c846 with an empty HOME exited 0 with the same figures
       (1646 CPU s beside other work; recorded in *The whole loop deck at typ*).
   * - R1
     - A sign-off deck sat on the solver's edge: fllacq's acquire_below deck at typ stopped at 1.666 us on one machine
       and ran to 6 us on another with the same sums. The bench fed fllpump's IB from an ideal source into its diode,
       where the top feeds it from bgr.
     - high
     - every bench feeds each bias as the top does; ``make robust`` reruns each long CI deck under three small
       equivalent changes and misses where a run aborts or a figure moves past the bench's tolerance.
     - CI green on a clean clone; ``make robust`` recorded in *Long CI decks under small equivalent changes* with its commit, each failing deck
       fixed with a failure note.
     - open: every bench's biases come from bgr as in the top (failure notes 219 to 222), fllacq runs on a 50 ps step
       limit (220), and the lockdet count deck runs to its end under each change (232 to 234). ``make robust`` on a
       clean clone of a54c846 ran every long deck of every CI bench under the three changes and exited 1: the
       lockdet, refloss, fllacq, vco, divchain, tap, pump and ldo benches and the loop bench at typ had no miss, and
       78 misses stand in the loop bench's ss and ff runs (operating-point decks retried, figures moved under the
       shorter step) and in the model bench (cold-start times moved by up to 4.6 us), not run down yet (failure note
       238).
   * - R2
     - Benches shared runs through a deck cache in each sign-off run, and a planted fault's rerun made only the decks
       that its patch reached.
     - high
     - each bench and each fault's rerun makes every run that it reads; the CPU budget judged on an idle machine.
     - no deckcache/ in a sign-off run's folder; the faults' reruns print their whole benches' CPU.
     - fixed: ``sim.run_deck`` has no cache and every bench and fault's rerun makes each run it reads (failure note
       211); in the idle clean-clone CI on a54c846 the benches took 117.3 CPU minutes and the
       faults' reruns, each its bench whole, 22.0 (the model bench's rerun 333 to 358 s a corner), with no deckcache/
       in the run's folder.
   * - M9
     - The model's regulator steps VREG to its final value at PG, where on transistors VREG is still 0.1 V low some
       1.3 us after PG at typ.
     - high
     - a fast start of the reference filter, PG's threshold and the LDO state's time-out from the simulated start, the
       model's regulator on the measured VREG(t).
     - ldo bench: the time to VREG within 1 % at every corner; the model bench's cold starts on the measured curve.
     - partly fixed: the reference filter is shorted while PG is low and the LDO state's time-out is set from the
       simulated start (T2, failure note 252). The ldostart bench puts VREG within 1 % of its end 0.21 to 0.54 us
       after PG at every corner and at each crossing of both supplies' ends with -40 and 125 C, inside BIAS's 1 us
       (printed, with no row of its own; clean-clone CI on 8885850, schematic). Open: the model's regulator still
       steps VREG to its final value at PG.
   * - LT2
     - The cold start's time goes to waits more than to the loop: 23.5 us at the worst ss placement, with 4.36 us of
       FLL on a band that cannot reach.
     - high
     - a rail decided early on a signal that an overshoot inside the reach cannot give, the regulator's fast start,
       PRE's own reference.
     - model bench: lock_time at most 17 us at every corner and placement, the worst placement's timeline printed.
     - open: belongs to the start-up and calibration issue. lock_time stays pending, 21.6 / 22.6 / 20.5 us at typ / ss / ff (model bench, idle clean-clone CI on
       a54c846).
   * - F1
     - flow_setup missed against a 0.5 ns bound on REF_LOST to the gated enables that came from the co-simulation's
       own delay, not from the design.
     - medium
     - the bound from what the analog side needs at every corner, in the SDC with its reason; the refloss bench run
       with its latency at that bound.
     - refloss bench at three corners with the latency at the SDC's bound; flow bench: flow_setup.
     - fixed: the bound is 2 ns (failure note 215). After REF_LOST the first CKS0 edge that noise raises comes at
       least 50.71 / 30.71 / 35.22 ns later at typ / ss / ff, and the helper's current moves the tank 1.61 / 0.93 /
       2.01 MHz more in 2 ns. The refloss bench takes REF_LOST into the logic through its own bridge 1.8 ns late and
       reads refloss_hold 0 at every corner, EN_SS falling 1.94 to 1.97 ns after REF_LOST. flow_setup reads +0.781 ns at the slow corner and +1.514 ns at the fast on
       those paths, +1.598 / +1.839 ns on every synchronous path, hold +0.219 / +0.060 ns (flow bench, idle clean-clone CI
       on a54c846), so flow_setup is met.

The plan amended for the start-up and the benches
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 20 13

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - V1
     - PG at 1 % of the final VREG collides with the measured tail: PG would come near 7 us, past the LDO state's 5 us
       time-out.
     - medium
     - simulate the fast start at ss and ff first; PG's threshold, with hysteresis, and the time-out from that curve.
     - ldo bench's start deck at three corners.
     - fixed with T2: the fast start is simulated at every corner and crossing (ldostart bench), and PG keeps its
       90 % threshold without hysteresis, since it rises once at each of them and VREG is within 1 % before BIAS
       ends; the time-out is 10 us, over twice the slowest PG, 4.14 us at ss transistors and -40 C (clean-clone CI
       on 8885850, schematic; failure note 252).
   * - V2
     - An early rail decision from VI passing LO or HI while the helper still pushes the same way steps away from a
       band that reaches 6.4 GHz.
     - high
     - decide early only on a signal that the helper's overshoot cannot give; price it on the model bench.
     - model bench: lock_time over the placements.
     - open: belongs to the start-up and calibration issue; not built.
   * - V3
     - With vimon's window at VREG - 1.8 and - 0.7 V, as the plan's block table gave it, a CENTRE step from HI lands
       past LO at ss.
     - medium
     - none in the design: vimon sits at VREG - 1.9 and - 0.6 V, and osc_span holds each band to 1.2 steps between
       the worst-case thresholds; the plan's table was corrected.
     - vco bench: osc_span at three corners.
     - met: osc_span 1.68 / 1.39 / 2.03 steps a band at typ / ss / ff (vco bench on the biases from bgr, idle clean-clone CI on a54c846).
   * - V4
     - The CPU budget does not close once the amendments are priced: some 208 CPU minutes against 200 on an idle
       machine.
     - medium
     - priced in the plan's CPU table; lockdet down to 5 minutes a corner; a clean-clone CI held to two cores at the
       end of the noise issue.
     - make test prints each bench's and each fault rerun's CPU; the idle clean-clone CI.
     - in part: lockdet is down to 237 / 248 / 254 CPU s a corner (failure notes 229 to 231). In the idle clean-clone
       CI on a54c846 the benches took 117.3 CPU minutes and the faults' reruns 22.0, 139.3 in all, with the whole deck
       at typ (1484 s) and every fault's rerun whole. fllacq (382 s) and the model bench at ss and ff (316 and 326 s)
       are over their 300 s, and no CI held to two cores has run (pending ci-cpu-time). The benches still to come are
       not built, so the plan's +74 minutes for them is not measured.
   * - V5
     - loop_lock_typ and model_match are specified on the whole transistor loop and were judged on the ten-cycle and
       settling runs.
     - high
     - at typ CI runs the whole 40-cycle deck and takes loop_lock_typ, model_match, loop_lock, loop_freq, loop_slips
       and power from it; the two runs serve at ss and ff.
     - loop bench at typ.
     - fixed with D2: at typ the loop bench runs the whole deck and takes those rows from it (failure notes 235 and
       236); in the idle clean-clone CI on a54c846 it locked with no slip, 8.8 ppm, 44.9 mW and model_err_pct 3.2 %.

The plan amended for the temperature ends
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 20 13

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - T1
     - The corners pair slow transistors with 125 C and fast ones with -40 C, and the loop gain was balanced there.
       With slow transistors at -40 C the bandwidth was 1.504 MHz and with fast ones at 125 C 9.494 MHz: the tank's
       PTAT tail, the samplers' transmission gates at 0.5 V and gmpump's rhigh R_D all moved the loop gain with
       temperature, 4.25 times between the two.
     - high
     - the samplers track on n switches at VDD/4 with charge dummies, the vco's tail takes a CML unit of bgr, gmpump
       has an sg13_hv_pmos pair and R_D of rppd at the middle of the common gain window (failure note 246); the
       model bench runs at both ends of the temperature range (failure note 245).
     - rows bandwidth_temp, phase_margin_temp, bw_margin_lo_temp, bw_margin_hi_temp and pm_margin_temp: the model
       bench at -40 and 125 C at every corner.
     - met: 3.63 to 6.32 MHz and at least 67.4 degrees over typ, ss and ff at -40 and 125 C and at the three corners,
       the loop gain 3.07 to 4.27 MHz/rad, and a common factor of 0.922 to 1.128 on both pump gains keeps every point
       within the margin rows (model bench in the clean-clone CI on 9fd4b5f, schematic block decks, model; failure
       note 246). The loop bench meets every row at typ, ss and ff in the same run, and the lockdet bench's ten rows
       hold on the sweep recorded for the new samplers.
   * - T2
     - The regulator's start was judged at the corners alone. With slow transistors at -40 C, PG came 6.08 to 6.23 us
       after the input's rise, past the LDO state's 5 us time-out, and every cold start ended in FAIL: VREG followed
       the reference filter, 2 us there against 1 us at typ.
     - high
     - the filter's resistor shorted while PG is low; the LDO state's time-out 10 us, over twice the slowest PG
       (failure note 252, which also gives the bgr start-up that was tried and left out).
     - rows ldo_pg_time and ldo_pg_level and their ``_cross`` rows on the ldostart bench at each corner and at the 8
       crossings of both supplies' ends with -40 and 125 C; rows lock_time_temp and model_scenarios_temp on the model
       bench at -40 and 125 C.
     - fixed: PG at 1.63 to 4.14 us, once at every crossing, VREG at PG 2.273 V or more (ldostart bench); at every
       corner and at -40 and 125 C every placed cold start locks and no scenario fails, the slowest at ss and -40 C in
       22.08 us (model bench, schematic block decks, model; both in the clean-clone CI on 8885850). lock_time_temp
       stays missed with lock_time.
   * - T3
     - The loss decks start REF at its running mean and return it only at the corners. At the slow corner at -40 C,
       when REF returns from a stop low or starts from rest low, CKR misses edges while refbuf's input coupling
       settles, and REF_LOST rises once more, for a few nanoseconds, with REF running.
     - low
     - none yet: the hold restarts the step in progress, and after a stop the ref_lost bit is already set by the
       real loss. The results table and the register notes give the case.
     - none: no bench returns REF or starts it from rest at that corner (pending review case refdet-cold-return).
     - open: found on a review's schematic decks (refbuf, refdet, sspd, lockdet and pfd with the top's wire loads);
       not run in the project.
