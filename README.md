# tally-lock

tally-lock is a 6.4 GHz sub-sampling PLL for IHP SG13G2 with its own 2.5 V regulator. It locks an npn13G2 LC
oscillator to the 32nd harmonic of a 200 MHz reference and gives 3.2 GHz I and Q clocks to the two differential
clock spines (150 fF per line) of a wide stacked-memory PHY. The phase detector is a pair of transmission-gate
track-and-hold banks that sample the tank on alternate reference edges, and a non-pulsed transconductance pump
is always driven by the bank that holds. A frequency helper (÷32 chain, tri-state PFD and a small pump) brings the
loop into range after a bank search, and a replica of both sampling banks detects loss of lock. The circuits are
hand-written ngspice netlists on the kit's devices, and the logic is SystemVerilog.

```
 REF 200 MHz ──[refbuf]──┬─ CKS0/CKS1 (REF/2, ping-pong) ──► sspd banks A/B, lockdet replica
 (50 ohm)                ├─ CKR (Schmitt trigger) ──► pfd, refdet ──► REF_LOST
                         └─ CKS0 = logic clock (100 MHz)
 VDDH 3.3 V ─[bgr]─[ldo]── VREG 2.5 V ──► vco, vcobuf, div2q, div2h, spinebuf, pump outputs, lpf, vimon

 tank ─[vcobuf]─► sspd ─► gmpump ─ IP ─► VP (R_P)  ─► P varactor
                                 └ II ─► VC (C_I) ─R_Z/BYP─ VI ─► I varactor ◄─ fllpump ◄─ pfd ◄─ ÷32
 tank ─[div2q]─ I, Q 3.2 GHz ─[spinebuf ×2]─► CKI_P/N, CKQ_P/N
          └─ tap ─[div2h]─[div2h]─[cml2cmos]─[tspcdiv4]─ 200 MHz ─► pfd
                                                  │    └─[tspc2]─ CNT_CLK 100 MHz ─► logic
                                                  └─ DIVQ0, DIVQ1 (count states) ─► logic
 vimon (VI window) ─► logic;  logic: sequencer, bank search, lock windows, REF_LOST hold, registers
```

## Results

Figures are from the schematic netlists (no block is drawn yet) or from the real-number model fitted to them, as
printed by `signoff run signoff/tally-lock.toml` in the clean-clone run of `.ci/run` on 8885850 (23 December 2026,
with an empty HOME, on all eight cores of a machine with nothing else running). "typ / ss / ff" gives the value at
each corner; a row judged at one corner names it. The specification's rows come first, then the project's own.

| row | limit | figure | run | state |
|---|---|---|---|---|
| osc_fmin | <= 6.24 GHz | 5.957 / 5.953 / 5.956 GHz | vco bench, schematic, biases from bgr | met |
| osc_fmax | >= 6.56 GHz | 6.827 / 6.909 / 6.736 GHz | vco bench, schematic, biases from bgr | met |
| osc_overlap | >= 20 % of a step | 72.4 / 45.8 / 104.2 % | vco bench, schematic, between vimon's worst-case thresholds | met |
| jitter, jitter_stretch | <= 1.5 ps (stretch 1.0) | not measured | budget (model) | pending: not built |
| supply_jitter | <= 2 ps pp at ss | not measured (the model's estimate is 0.25 ps pp at ss) | ripple bench | pending: not built |
| ref_spur | <= -40 dBc | not measured | spur bench | pending: not built |
| bandwidth | 3 to 8 MHz, closed-loop -3 dB | 5.76 / 3.95 / 6.32 MHz | model bench: the sampled loop with the sampler's memory and the pump's settling, fitted to schematic block decks of the same run (gmpump at bgr's IB4, the top's VREG and the sampler's held level), pump trim 01, the worst of band 3 at its preset VI and every band the search can pick at both ends of vimon's window | met (32 % above the lower limit at ss, at the window's top; 21 % under the upper at ff) |
| phase_margin | >= 50 deg | 70.0 / 73.3 / 68.2 deg | model bench, the least of the same points | met |
| lock_time, lock_time_stretch | <= 20 us (stretch 10) | 20.4 / 21.3 / 18.0 µs, the worst of 24 band placements (skew 2 at +0.1, +0.4 and +0.3 band steps); the design placement 13.0 / 14.4 / 12.6 µs | model bench, cold starts around the full sequencer with 6.4 GHz at every fifth of a band step out to ±0.5 on the fitted bands and at skew 1, and every tenth at skew 2 | missed at typ and ss (pending), met at ff; stretch missed |
| model_scenarios | 0 failures | 0 / 0 / 0 | model bench, six scenarios | met |
| quad_spacing, duty_i, duty_q | ±3 deg, 48 to 52 %, 30 samples | not measured | quad bench | pending: not built (the tap bench below gives the nominal spacing) |
| power | <= 60 mW at typ | 44.6 mW | loop bench, the whole 40-cycle deck on transistors at typ, over its last 20 reference cycles, helper off | met |
| loop_lock_typ | 1 at typ | 1 | loop bench, the whole 40-cycle deck, typ | met |
| loop_lock | 1 at every corner | 1 / 1 / 1 | the whole deck at typ; the ten-cycle and settling runs at ss and ff | met |
| loop_freq | <= 20 ppm | 5.6 / 3.9 / 6.3 ppm | the whole deck's last 20 of 40 reference cycles at typ; the settling run's last 20 of 80 at ss and ff | met |
| loop_slips | 0 | 0 / 0 / 0 | every run at every corner | met |
| model_match | <= 20 % at typ | 4.2 % on the whole deck (final offset +0.6 deg; ten-cycle runs at ss 5.0 %, ff 5.6 %; settling runs 7.7 / 4.7 % at ss / ff) | the model's plant in Icarus from the run's own preset, edge by edge from the samplers' zero, rms difference over the preset step | met |
| logic_bench | 0 failures | 0 of 126 cases failing around the plant (straight bands at the typ, ss and ff band steps with 6.4 GHz at every tenth of a step out to ±0.5, at trim 00 and 01; bent bands; stuck, glitching and chattering lock detectors), the three reset traces and the reset test; LOCK at most 0.019 MHz from 6.4 GHz with a working detector and never off frequency with a faulty one; the cold start at design values locks in 10.6 µs and the slowest case (bent bands k = 2 at 0.2, one CENTRE step) in 19.6 µs (logic_worst_lock) | logic bench around the real-number plant (Verilator), the reset test in Icarus | met |
| logic_reset | 0 unknown | 0 (the reset test's 34 checks passed, and no output unknown in the three reset traces) | Icarus reset test and reset traces | met |
| flow_setup, flow_hold, flow_route | >= 0 ns, >= 0 ns, 0 | setup +0.770 ns at the slow corner (REF_LOST through the hold flag's asynchronous set to CNT_EN, against the 2 ns bound that the analog side allows, failure note 215; every synchronous path +1.589 ns), hold +0.056 ns, 0 violations; 2231 cells, 33318 µm² of cells; the routed netlist matches the RTL at every 1 ns sample of the reset test and the cold start | flow bench: the kit's stock OpenROAD flow on rtl/, routed layout with OpenRCX parasitics, slow and fast Liberty, 5 % derate | met |
| loop_init_ferr | ±1 MHz at typ | -0.30 MHz | loop bench, the whole deck's first ten cycles at typ: its mean tank frequency less K_P and K_I times VP's and VI's excursions from the preset | met |
| settle_bw | 3 to 8 MHz | 4.96 / 3.53 / 5.59 MHz (phase margin 71.6 / 80.7 / 73.7 deg) | loop bench: the model's plant with a factor on G_P and on G_I fitted to the sampled errors of the whole deck at typ (41) and of the settling runs at ss and ff (81); P 0.87 / 0.90 / 0.94, I 0.78 / 0.12 / 0.51 of the model's; at ss the settling run's first edge falls on bank A, where on d7021c7 it fell on bank B (failure note 253) | met |
| bw_margin_lo, bw_margin_hi | 3.3 to 7.2 MHz | least 5.16 / 3.95 / 5.82, greatest 5.76 / 4.36 / 6.32 MHz | model bench, the same points | met |
| pm_margin | >= 55 deg | 70.0 / 73.3 / 68.2 deg | model bench, the same points | met |
| bandwidth_temp, phase_margin_temp, bw_margin_lo_temp, bw_margin_hi_temp, pm_margin_temp | the five rows above at -40 and 125 C | bandwidth 4.77 to 5.43 and 5.12 to 5.55 MHz at typ, 3.63 to 4.38 and 3.95 to 4.36 MHz at ss, 5.82 to 6.32 and 5.33 to 6.03 MHz at ff (-40 and 125 C); least phase margin 70.4 / 69.8, 70.0 / 73.3, 68.2 / 67.4 deg | model bench at each corner's process and supplies at -40 and 125 C, the same points | met |
| lock_time_temp, model_scenarios_temp | lock_time and model_scenarios at -40 and 125 C | lock time 20.5 and 18.7 µs at typ, 22.1 and 21.3 µs at ss, 18.0 and 16.5 µs at ff (-40 and 125 C), every placement locking; 0 failures at each | model bench at each corner's process and supplies at -40 and 125 C, the same cold starts and scenarios | lock_time_temp missed at typ and -40 C and at ss at both ends (pending); model_scenarios_temp met |
| osc_span | >= 1.2 steps a band | 1.68 / 1.42 / 2.00 | vco bench, schematic | met |
| vco_vbc | <= 0.3 V | 0.124 / 0.016 / 0.185 V | vco bench: the pair's largest Vbc over a cycle on bgr and ldo, the worse of the 6.4 GHz point and the band end of largest swing; the tank's swing 1.018 / 0.882 / 1.147 V pp at 6.4 GHz and 1.151 / 1.074 / 1.228 V pp at that band end | met |
| bgr_vbg | 1.176 to 1.224 V | 1.198 / 1.209 / 1.192 V | ldo bench | met |
| ldo_vreg, ldo_vreg_min, ldo_vreg_max | 2.45 to 2.55 V at 0, 17, 20 mA | 2.497 / 2.518 / 2.485 V at 17 mA | ldo bench | met |
| ldo_sat_margin | >= 0.1 V at the ss trough | 0.247 V | ldo bench, ss | met |
| ldo_psrr_1m, ldo_psrr_10m, ldo_psrr_50m | >= 40, 26, 20 dB at ss | 28.6, 16.6, 20.8 dB | ldo bench, ss | 50 MHz met; 1 and 10 MHz missed after three recorded attempts (pending, failure note 152) |
| ldo_pm | >= 55 deg | 66.9 / 68.2 / 66.3 deg | ldo bench | met |
| ldo_iq | <= 0.3 mA | 0.241 / 0.224 / 0.291 mA | ldo bench | met |
| ldo_pg_level, ldo_pg_level_cross | >= 2.2 V | 2.296 / 2.318 / 2.273 V; 2.273 V least over the crossings | ldostart bench: VREG as PG first rises, from VDDH's 1 µs rise with VDD up, at each corner and at the 8 crossings of VDD 1.14 and 1.26 V, VDDH 3.135 and 3.465 V with -40 and 125 C at each corner's process | met |
| ldo_pg_time, ldo_pg_time_cross | <= 5 µs, half the LDO state's 10 µs time-out | 2.60 / 2.97 / 2.07 µs; 1.63 to 4.14 µs over the crossings (4.14 µs at ss, -40 C, VDD 1.14 V, VDDH 3.135 V), PG rising once in every run; VREG within 1 % of its end 0.21 to 0.54 µs after PG | ldostart bench, the same runs, from the start of VDDH's rise | met |
| lockdet_quiet | 0 chain clock toggles and no FLAG in a window in lock | 0 / 0 / 0 (in-lock sample 11.7 / 13.1 / 10.0 mV, lowest trip seen in the beats 81.6 / 84.6 / 121.7 mV) | lockdet bench: 60 ns after RST from the settled lock state that the sweep records, trimmed to the banks' zero, the settled period repeated over the window; the run's A_s and in-lock sample within 1.4 % and 2.0 % of the record (2 % allowed; 1.98 % at ff) | met |
| lockdet_count | 16 toggles to FLAG | 16 / 16 / 16 | lockdet bench, the same runs, aliased 20 MHz beat scaled by the run's own A_s | met |
| lockdet_beat10, lockdet_beat20, lockdet_beat_above | FLAG within a window at the worst phase | 1 at every corner; at least 16 toggles at 10 MHz, 21 at 12.5 MHz, 33 at 20 MHz at every corner | lockdet bench, the same runs: each beat's worst case of the sweep's four offsets to the sampling grid (`doc/lockdet-sweep.md`), counted over the logic's 1.7 µs window at every phase | met |
| lockdet_beat_below | no FLAG at 8.33 MHz, any phase | 0 / 0 / 0, at most 15 toggles (14 in CI's case) | lockdet bench, the same runs, the sweep's worst offset over a whole period | met |
| refdet_detect, refdet_detect_high | 10 to 50 ns | low 23.78 / 27.76 / 17.98 ns; high 23.79 / 27.77 / 17.99 ns | lockdet bench, REF stopped low and high, with disturbance | met |
| refdet_parked, refdet_quiet | 0 CKR edges after loss, 0 false flags | 0 and 0 at typ, ss and ff, with REF starting at its running mean. At the slow corner at -40 C, REF_LOST rises once, for a few nanoseconds, when REF returns from a stop low or starts from rest low, while refbuf's input coupling settles, and the hold then restarts the step in progress. No bench runs that case (design review T3) | lockdet bench, REF stopped low and high from its running mean at each corner | met on the lockdet bench's decks; the case at the slow corner at -40 C fails |
| refloss_hold | 0 violations of the REF_LOST hold | 0 / 0 / 0; CKS0 rose on noise 3, 2 and 3 times at typ, 3, 2 and 2 at ss, 4, 3 and 3 at ff while REF was stopped (WARM low, WARM high, BIAS), REF_LOST after 23.8 / 27.8 / 18.0 ns and into the logic 1.8 ns later, EN_SS falling 1.95 to 1.97 ns after it, the new WARM window 50.5 to 55.9 ns and BIAS's end 1036 to 1041 ns after REF returned | refloss bench, schematic | met |
| gmpump_leak, fllpump_leak | <= 1 nA | 0.137, 0.218 nA at ss (the worst corner; 0.002 and under 0.001 nA at typ and ff) | pump bench | met |
| pump_turnon_phase, pump_turnon_ferr | ±2 deg, ±50 kHz of tank | +0.15 / +0.10 / +0.38 deg, −6.2 / −3.7 / −10.2 kHz | pump bench: gmpump, lpf and lvlup with the vco's varactors on VP and VI, zero held input, EN_SS and BYP rising together; K_P and K_I from the same run's band decks | met |
| vimon_lo, vimon_hi | ±30 mV | lo -1.5 / -1.5 / -1.5 mV, hi 0.5 / 0.5 / -0.5 mV | pump bench | met |
| pfd_reset, pfd_small, pfd_off | 100 to 200 ps, 10 to 40 ps, at most 50 % of VDD | reset 132 / 154 / 108 ps, small 26.0 / 27.9 / 25.4 ps, off 0.0008 / 0.0007 / 0.0010 % | pump bench | met |
| lvlup_delay | <= 1 ns | 0.52 / 0.84 / 0.35 ns | pump bench | met |
| fll_settle, fll_err | <= 5 us and inside to the end of a 6 us run, <= 1 MHz at typ | 3.29 µs, 0.003 MHz | fllacq bench, typ (oscillator and ÷32 a fitted stand-in, bgr on transistors, 50 ps step limit), the side that the recorded sweep shows to settle later (from below; 2.86 µs from above in `doc/fllacq-sweep.md`) | met |
| divchain_72, divchain_58 | 0 count error | 0 at every corner | divchain bench, CML tails fed by bgr | met |
| divchain_ratio_72, divchain_ratio_58 | at most 0.5 input periods | 0.019 / 0.014 / 0.008 and 0.014 / 0.026 / 0.014 | divchain bench | met |
| tap_spacing_on, tap_spacing_off, tap_shift | ±3, ±3, ±0.5 deg | on -0.035 / -0.052 / -0.022, off -0.043 / -0.073 / -0.029, shift 0.009 / 0.021 / 0.010 deg (worst of four crossing intervals) | tap bench | met |
| tap_duty_i, tap_duty_q | 48 to 52 % | I and Q 50.00 % within 0.001 at every corner | tap bench | met |
| spine_swing | 270 to 330 mV | 300.9 / 298.0 / 303.5 mV | tap bench: the spine's single-ended swing on 150 fF a line, CML tails from bgr at the corner's VREG edge; the largest Vbc of div2q and the spinebufs over a cycle 0.324 / 0.321 / 0.327 V | met |

At typ the loop bench runs the whole 40-cycle deck: every block on transistors and the logic through d_cosim, which
is `make loop CORNER=typ`, the main job. At ss and ff it runs the specification's two runs side by side: the same
deck stopped after ten reference cycles, and an 80-cycle settling run with the oscillator and the dividers as
stand-ins fitted at that corner (the oscillator's stand-in integrates its phase, and the run takes a 20 ps step,
failure note 122). One function writes the whole and the ten-cycle deck, and both start from the same
operating-point deck, which holds the tank as the run does (failure notes 177 and 235) and starts vcobuf near its
bias (failure note 244). Every run starts at t = 0 from the preset codes and voltages: a bench wrapper of the logic
starts it in the warm-start state, so that no register write, reset release or synchroniser runs on transistors,
EN_SS and BYP rise with its first evaluation at 0.1 ns (failure notes 120, 121, 126), and the tank starts from an
initial condition at its swing. The preset VI comes from a band deck fed by bgr and ldo, as the top feeds the tank
(failure note 90). The first ten cycles of the transistor deck also judge VP's slope against A_s G_P R_P and VI's
step against the integral path's charge, from the model's loop fits in the same bench, with A_s from the held
samples over the edges judged (failure notes 123 and 178). The same bench then runs the model's plant from each
run's own preset and compares the sampled errors edge by edge from the samplers' zero (model_err_pct, failure note
236). Each figure's name says its run (`ten_*` from the first ten cycles, `settle_*`); locked needs every run of the
corner. Figures from the same CI run, schematic:

| run | typ (whole deck) | ss | ff |
|---|---|---|---|
| first ten cycles: tank cycles in ten reference cycles, worst cycle | 320, 0 off 32 | 320, 0 off 32 | 320, 0 off 32 |
| first ten cycles: correction sign, VP against the error | +1, −1.31 mV/deg | +1, −0.98 mV/deg | +1, −1.51 mV/deg |
| first ten cycles: VP slope and VI step against the fits (ten_vp_ratio, ten_vi_ratio) | 0.88, 0.81 | 0.82, 0.81 | 0.93, 0.95 |
| first ten cycles: A_s over the judged edges, over every edge | 0.173, 0.180 V/rad | 0.138, 0.148 V/rad | 0.198, 0.205 V/rad |
| first ten cycles: first and last error from the lock point | +40.8, +6.6 deg | +42.3, +15.7 deg | +40.2, +7.0 deg |
| first ten cycles: free-running error of the preset | −0.30 MHz | −0.03 MHz | −0.06 MHz |
| first ten cycles: held (ten_ok) | 1 | 1 | 1 |
| transistor deck: power, helper off | 44.6 mW (last 20 cycles) | 38.8 mW | 51.6 mW |
| transistor deck: model against it (model_err_pct), final offset | 4.2 %, +0.6 deg (40 cycles) | 5.0 %, −2.6 deg | 5.6 %, −2.8 deg |
| whole deck: last ten errors within, slips, frequency over the last 20 of 40 cycles | 1.09 deg, 0, 5.6 ppm | not run | not run |
| settling run: preset, last ten errors within, slips | not run | 44.0 deg, 0.92 deg, 0 | 45.1 deg, 0.66 deg, 0 |
| settling run: free-running error of the preset | not run | −0.01 MHz | −0.04 MHz |
| settling run: frequency over the last 20 of 80 cycles | not run | 3.9 ppm | 6.3 ppm |
| settling run: model against it | not run | 7.7 % | 4.7 % |
| fitted bandwidth (settle_bw), from the whole deck at typ and the settling runs | 4.96 MHz | 3.53 MHz | 5.59 MHz |
| locked | 1 | 1 | 1 |

`doc/loop-whole.md` records every run of the whole deck with the commit that it ran on, among them `make loop
CORNER=typ` on a clean clone: on 8d0d40d it exited 0 after 25 minutes (1485 CPU s with nothing else running), locked
with no slip and read the same figures as the CI's run to their last printed digit. After 40 cycles the phase still rests some 7 degrees below the samplers' zero
at typ, since the integral path has not yet taken the free-running error over from the P path (failure note 236).
`doc/loop-swaps.md` lists the runs that closed the loop block by block.

The model (model bench) fits the plant of `model/sv/` to block decks run at each corner: A_s and the sampler's memory
from two mirrored decks at the falling zero on which the loop locks (0.2065 / 0.1686 / 0.2318 V/rad, memory share
-0.056 / -0.061 / -0.045), the pump's settling over a hold (tau_P 2.11 / 2.47 / 1.87 ns), gmpump's gains with its
bias from bgr's IB4, at the preset deck's VREG and about the sampler's held level (failure note 186), the P and I
varactors measured on VP and VI, and K_I on band 3 at its preset VI and at both ends of vimon's window on every band
the search can pick (failure note 116). Every deck takes its biases from bgr on transistors, and the zero decks find
their operating point by Newton's method with both banks and refbuf's flop held (failure notes 221, 222, 241 and
245). It closes the sampled loop of `model/linear_loop.py`, with the memory and the settling in, at the operating
pump trim 01 on each of those points: 5.16 / 3.95 / 5.82 to 5.76 / 4.36 / 6.32 MHz (typ / ss / ff, least to
greatest), with a least phase margin of 70.0 / 73.3 / 68.2 degrees. The loop gain A_s G_P R_P K_P is 3.99 / 3.20 /
4.27 MHz/rad. The samplers' n switches hold A_s within 1.4 times over process and temperature, the vco's CML tail
holds the tank's swing over temperature, and gmpump's R_D of rppd keeps G_P R_P close to a ratio of rppd values, so
the same bench at -40 and 125 C reads 4.77 to 5.55, 3.63 to 4.38 and 5.33 to 6.32 MHz at typ, ss and ff, and the
loop gain spreads 3.07 to 4.27 MHz/rad over the nine crossings (failure note 246). The factor on both pump gains
that keeps the margin rows at every point is 0.671 / 0.856 / 0.579 to 1.218 / 1.536 / 1.128 at the three corners,
and 0.922 to 1.128 over every crossing. Its cold start at the design's band placement locks in 13.0 / 14.4 / 12.6 µs
around the full sequencer, and the worst of 24 placements of 6.4 GHz in the band grid in 20.4 / 21.3 / 18.0 µs, each
a placement that needs a CENTRE step (failure notes 205, 206 and 210); every placement locks with LOCK at most
0.020 MHz off, and no assertion of its six scenarios fails. At -40 and 125 C every placement locks too and no
scenario fails (rows lock_time_temp and model_scenarios_temp), since PG comes within half the LDO state's 10 µs
time-out at every crossing (rows ldo_pg_time and ldo_pg_time_cross; failure note 252).
The supply-jitter figure it prints (0.22 / 0.16 / 0.05 ps pp) is the model's estimate from the regulator's measured
PSRR, not the ripple bench's figure.

## Commands

Set-up on a fresh machine is done by the commands themselves (Python packages by `.ci/run`).

| command | what it does |
|---|---|
| `make loop CORNER=typ` | the main job: the whole loop on transistors with the logic through d_cosim, started at t = 0 from the warm-start preset, 40 reference cycles, with the model comparison; it is the loop bench at typ as CI runs it (1485 CPU s and 25 minutes on an idle clean clone of 8d0d40d; 1458 CPU s and 26 minutes in the clean-clone CI on 8885850, beside the CI's other benches). At ss and ff the same target runs the two runs that sign-off uses there |
| `make test` | what CI runs: unit tests, the cosim smoke deck, then `signoff run` on each configuration in `signoff/`; prints `signoff/pending` and each bench's and each fault rerun's CPU and wall time with their sums |
| `make model CORNER=ss` | the model bench at that corner: block decks, the fitted plant, bandwidth and phase margin, six scenarios; `signoff sim signoff/tally-lock.toml model --corner ss --at temp=-40` runs it at one end of the temperature range |
| `make logic-bench` | the logic closed around the plant in Verilator, its reset test in Icarus, and the reset traces in Icarus and Verilator |
| `make flow` | the logic through the kit's stock OpenROAD flow (`flow/`, `bench/flow.py`): the routed netlist, its timing at the slow and fast Liberty corners and its gate-level run beside the RTL |
| `make lockdet-sweep CORNER=typ` | the lockdet bench's sweep at that corner: every beat over a whole period at four offsets to the sampling grid, with the lock, count and loss decks; it rewrites that corner's part of `doc/lockdet-sweep.md`, whose worst cases and netlist checksums CI's lockdet bench uses (1220 to 1410 CPU s and some 15 minutes with two workers on a machine shared with other work) |
| `make fllacq-sweep CORNER=typ` | the fllacq bench's sweep: the band search and fit, then the 6 µs acquisition from both sides, each with the bench's deck (50 ps step limit, trtol 20) and with the deck before it (100 ps, trtol 20); it rewrites that corner's part of `doc/fllacq-sweep.md`, whose netlist and deck checksums and slower side CI's fllacq bench uses |
| `make settle CORNER=typ` | the search's settling on transistors: the loaded tank after the bank steps 4 to 2, 4 to 6 and 3 to 4 with PRE on, and VC and VI under PRE from each rail and from power-up, with PRE rising after VREG and with PRE held through it; it rewrites that corner's part of `doc/search-settling.md`, from which the logic's SETTLE, BIAS and PRESET times are chosen, and no CI bench reads it (365 / 350 / 424 CPU s at typ / ss / ff on 08f9a48, on a machine shared with other work) |
| `make robust` | every transient deck of the CI benches that takes over a CPU minute, rerun with its bench whole under three small equivalent changes (reltol 5 % tighter, the step limit 5 % shorter, every timed source 1 fs later; `bench/perturb.py`), `JOBS` bench runs side by side (3 unless set); it fails where a run aborts or a figure moves past the bench's tolerance in `bench/robust.py`, and rewrites `doc/robust.md` (81 minutes with `JOBS=7` on a54c846, where it exited 1 with 78 misses in the loop bench's ss and ff runs and the model bench, failure note 238) |
| `make budget`, `layout`, `ripple`, `datasheet` | not built yet; each exits non-zero and names its pending item |

The project needs `signoff` (the sign-off tool on this machine's PATH), ngspice 45 with the kit's OSDI models,
Verilator, Icarus Verilog, Yosys and Python 3 with numpy, scipy, matplotlib and pytest. Only the last line
`SIGNOFF PASS` of `signoff run signoff/tally-lock.toml` signs the IP off; `SIGNOFF OPEN` means that every miss is on
the list in `signoff/pending`, which CI prints. Three planted faults (`tests/faults/`) must each be caught: vimon's
upper threshold resistors exchanged (vimon_hi), R_P's series resistor drawn ten times too long (phase_margin, in the
model) and CHECK without its harmonic comparison (logic_bench).

The clean-clone `.ci/run` on 8885850, with an empty HOME on a machine with eight cores and nothing else running,
passed in 38 minutes (`make test` 2250 s). The command benches took 160.8 CPU minutes, the ldostart bench's 27
plain-deck runs 1.7 minutes of ngspice's own elapsed time (signoff writes no CPU time for a plain deck), and the
faults' reruns, each its bench whole, 21.1 CPU minutes: 183.5 in all against the 200 allowed. In CPU seconds (typ /
ss / ff): loop 1458 / 996 / 1200 (the whole deck at typ, the two runs at ss and ff; 1800 allowed), model 344 / 354 /
382 at the corners and 396 / 365, 377 / 366, 392 / 349 at -40 and 125 C, lockdet 256 / 251 / 267, refloss 108 / 105
/ 113, divchain 74 / 75 / 93, vco 86 / 103 / 106, pump 63 / 70 / 71, tap 22 / 26 / 28, ldo 7 / 7 / 7, fllacq 385
(typ), flow 284 and logic 61, and ldostart 3.0 to 4.1 s a run; the faults' reruns model 321 / 337 / 356, pump 58 /
65 / 67 and logic 62. fllacq and every run of the model bench are over the 5 minutes a bench, and no CI held to two
cores has run (pending ci-cpu-time). CPU seconds read while other work shares the machine run up to 2.5 times as high
(failure note 188), so the figures elsewhere that name a loaded run are not comparable with these.

Every bench and every planted fault's rerun makes each run that it reads: no run is shared between benches, and no
sign-off run's folder holds a deck cache (failure note 211). No bench imports another; the deck pieces that several
benches write (the oscillator and band decks, the preset deck on bgr and ldo, the tank's start, the lock detector's,
the pumps' and the regulator's decks, the model's loop fits and the logic runs that the flow takes) are library
modules below them, and a unit test follows each bench's imports. Every bench feeds each bias input from one bgr on
transistors, wired as in the top (failure notes 219 to 222). signoff's start-up file holds each simulation to one
thread, and the bench scripts set `OMP_NUM_THREADS=1` for hand runs. ngspice's "Total analysis time" in this build
is elapsed time: `make robust` reads each deck's CPU from the ngspice process's own usage, while the lockdet bench's
deck_cpu and the fllacq bench's run statistics print ngspice's figure.

The lockdet bench starts its 6.4 GHz deck from the settled lock state that its sweep records, and the fllacq bench
runs the side that its recorded sweep shows to settle later. Both benches check the sha256 of their blocks, deck
code, constants, corner header, kit models and simulator against their sweep's record (`make lockdet-sweep`, `make
fllacq-sweep`) and fail when a change leaves it stale.

## Block notes

Every block of the tally-lock architecture (Blocks) is one subcircuit file in `analog/`, with the reason for each
size beside its device. The top `analog/tally_lock.spice` joins them; a bench supplies the logic as the subcircuit
`tally_logic` (d_cosim around `rtl/`, built by `bench/cosim.py`). `doc/blocks.md` fixes the levels, bias currents,
clock phases and loop sign that every block keeps; `doc/registers.md` gives the register map and the sequencer's
states; `doc/model.md` the model and its fits; `doc/design_review.rst` records each case of the design reviews and
what answers it. The design differs from the architecture where listed below.

| block | where it differs from the architecture | why |
|---|---|---|
| bgr | eight ports IB0 to IB7; the pumps' currents are PTAT (44 to 62 µA over the corners); the CML tails' and the vco tail's currents are VBG over 40 series units of div2q's load rppd, IB6 and IB7 at 0.9 of that unit; a branch of its own, on whenever EN is high, keeps some 10 µA in the CML mirror diode | the pumps want a gm that tracks a kit resistor; the CML swing then holds over process and temperature (design review C1, failure note 142); a PTAT vco tail moved the tank's swing, and with it A_s, 1.6 times from -40 to 125 C (failure note 246); the second div2h stays under 1 mA at ff (failure note 144); with the diode dry in an iteration the whole top found no operating point (failure note 146) |
| ldo | port VDD added; 400 pF of output capacitance; the bias lines decoupled to their rails (2 pF on PB, PC and NB, 10 pF on NC), and the pass gate held at VDDH until NC is up; PG compares against VBG ahead of the reference filter; the filter's resistor is shorted while PG is low, not until VREG has settled | PG is a VDD-level output; the 50 MHz PSRR; the 1 MHz PSRR, after which 1 and 10 MHz stay out of reach in this topology (failure note 152); PG pulsed high during start-up with the slow bias lines (failure note 153), and on the filtered reference it rose with VREG at 70 % (failure note 154); by PG the filter's capacitor already sits at VBG, and VREG is within 1 % of its end 0.21 to 0.54 µs after PG at every crossing, inside BIAS's 1 µs (failure note 252) |
| bgr, ldo | EN tied to VDD at the top | the logic runs before the regulator; the sequencer waits for PG |
| vco | a set bank bit lowers the frequency (band 7 is the lowest); most of the tank's fixed capacitance is MOS; the top's tank wires (4 fF a side) are in the vco; the pair's bases are AC-coupled through 0.3 pF and biased through 10 kΩ from a divider at 0.84 VREG | the cap_cmim corner then moves only the bank (design review R4); every bench that loads the tank sees the wires (L1); with the bases on the opposite collectors in DC the pair saturated on every cycle (C2, failure note 147), and 5 kΩ of bias took 5 % of the swing (failure note 148) |
| vimon | port VDD added; thresholds at VREG − 1.9 V and VREG − 0.6 V, not − 1.8 V and − 0.7 V | LO and HI are VDD-level outputs; a band must span 1.2 steps between the worst-case thresholds at every corner (second review, case 1), and the pumps' compliance allows the wider window |
| refbuf | CKR comes from its own Schmitt trigger; CKS0 and CKS1 keep the plain inverter path | with REF stopped, the self-biased input rests at its trip point and CKR chattered, which kept restarting refdet's timer (second review, case 3; failure note 70) |
| div2h | port IB added, the tail reference from bgr's IB6 or IB7, steered to VSS while EN_H is low; a 1 Mohm rhigh keeps 2 µA in the clock bias diode while EN_H is low | the tails follow the CML swing's VBG/R current (C1), and bgr's mirror stays saturated when the helper turns off; the clock bias and its coupling capacitors no longer float with the helper off |
| div2q | the tap and its dummy swing 0.3 V (1 kΩ loads) | at 0.4 V the tap pair's Vbc reached 0.41 V (failure note 145) |
| gmpump, fllpump | port IB added | bias from bgr |
| gmpump | the degeneration R_D is rppd, as lpf's R_P is, and each half tail 10 µA, with an sg13_hv_pmos 4/0.45 µm input pair and 4 µm bank switches; the P output is 4/3 and the I output 3/4 of the first cut; the operating pump trim is 01, and CTRL's trim field is an offset from it; the mirrors stay biased while EN_SS is low, their currents steered into a dump node at VREG/2; mirror units of 1/1 µm | sized from the measured A_s and K_I (failure note 05); trim 11 put the closed loop over 8 MHz at typ and ff (failure note 82); reset and a zero write run at the operating trim (failure note 115); the turn-on kicked the tank by some 25 degrees (failure note 110); with 2/2 µm units the outputs lagged a held sample by 4.3 to 5.8 ns and the closed loop rose over 8 MHz at ff (failure note 164); with R_D of rppd, as lpf's R_P, the loop gain at ff was 2.04 times that at ss, outside the margin rows, and rhigh's corner and temperature coefficient bring it to 1.75 (failure note 240); at the NMOS-only sampler's held level of 0.31 to 0.37 V the lv pair lost its drain headroom, and with that sampler's flat A_s rhigh's temperature coefficient only moved G_P (failure note 250); G_P then follows rppd's sheet, 10 % low at ss (failure note 251) |
| lpf | R_P is 7.43 kΩ including the bias divider and C_I + C2 is 1/1.15 of the first cut, so f_c is 4.2 MHz at typ at pump trim 01 with the zero at 0.69 MHz; R_Z is 13 kΩ with 45 µA from fllpump; the bypass switches have antiphase dummies and local gate drivers | the closed loop stays above 3 MHz at ss with band 3 at the top of vimon's window (failure note 117); the bypass's charge kicked VI (failure note 110) |
| sspd | each bank tracks through 8 µm n switches alone, re-biased to VDD/4, with half-size dummies on a local complement in place of the transmission gates' p halves | at a 0.5 V re-bias level neither half of a transmission gate had 0.1 V of overdrive at ss and -40 C, and A_s spread 2 to 1 over process and temperature; without the dummies the held common mode fell to 0.07 to 0.10 V (failure note 246) |
| lockdet | the replica banks are written out again with sspd's sizes; the comparator's decision is latched once a sample in two flops and CMP is their XOR, so a sample's decision reaches CMP as the next sample is taken | lockdet stays a leaf cell; near its trip the continuous comparator raised the chain clock twice on one sample (design review LD1, failure note 156) |
| cml2cmos | the VREG port is unused inside | the CML input is AC-coupled |
| tspcdiv4, tspc2 | RST held low at the top; DIVQ0 and DIVQ1 go to the logic | the bank count reads CNT_CLK's edges times 8 plus the states, 6.25 MHz a count |
| logic | its clock is CKS0 (REF/2); WIN resets to T_win = 1.7 µs, not 1.6 µs; lockdet's CMP is an input, and FLL ends after 1 µs of CMP quiet following a toggle or at its 5 µs time-out, where a time-out beside a rail steps the band; the search counts over W/4; CENTRE steps only on a rail that holds with the pump off; CHECK passes within one count once CMP has been quiet for 1 µs, beside a lock window; lock_lost and cmp_silent are read in BANK; a warm start's code is a preset; W is latched for a calibration; PRE is on from reset; the first count of a search waits 2 µs; its power is not in the loop's power figure | a 10 MHz beat must raise FLAG at every phase (failure note 73); LOCK must never rise off frequency and a warm start on a wrong harmonic must still acquire (review H1, H2); PRE is slow from VREG on transistors (failure note 141); d_cosim has no supply current |

## Benches

Each bench but ldostart is a Python script in `bench/` that writes plain ngspice decks into its run folder under
`build/` and prints its figures for signoff; ldostart is one plain deck that signoff runs itself (`run.sp`). A deck
can be rerun by hand with `ngspice -b deck.sp` in that folder, with `SPICE_USERINIT_DIR` pointing at
`build/signoff/<config>/spice` (where signoff puts the kit's OSDI loading), as signoff sets it. Every block is its transistor netlist unless the table says otherwise.

| bench | what it runs |
|---|---|
| loop | at typ the whole 40-cycle deck of the top on transistors with the logic through d_cosim, from t = 0 in the warm-start state (tb/tally_logic_warm.sv), the ten-cycle checks from its first ten reference cycles; at ss and ff, side by side, the same deck stopped at ten cycles and the 80-cycle settling run with vco, div2q, div2h, cml2cmos and tspc2 as stand-ins fitted from band, preset and divider decks at that corner; every deck from one writer and one operating-point deck that holds the tank; the preset VI from a band deck fed by bgr and ldo; the model's loop fits (varactors, gmpump, lpf, phase scan, the zero decks and the pump's settling deck) and the model's plant run in Icarus from each run's preset, at the run's own VREG and V_B, with the final offset printed beside model_err_pct; the P and I gains of the transistor loop identified from the sampled errors (the whole deck's 41 at typ, the settling run's 81 at ss and ff) and the bandwidth they give on band 3 at its preset (row settle_bw); 200 fF on CLK_CFG |
| model | block decks at the corner (bands 0 and 7 and the lock band's gains on short oscillator decks, one phase scan, the two zero decks at the falling zero on which the loop locks for A_s and the sampler's memory, gmpump on the held nodes, the pump's settling deck, pump, lpf, ldo, refdet), the fitted real-number plant, the sampled loop with the memory and the pump's settling on band 3 at its preset VI and every band the search can leave the loop on at both ends of vimon's window (rows bandwidth, phase_margin, bw_margin_lo, bw_margin_hi, pm_margin), and six scenarios in Icarus around the logic |
| vco | coil, core and tank buffer with the tank's next stages and what the tank sees through them (vcobuf into sspd and a second sspd for lockdet's sampling banks, the sampling clocks held; div2q into both spine buffers with 150 fF a line; the off div2h on the tap); every band at VI 0.63 and 1.87 V, K_I and K_P at 6.4 GHz; the pair decks on bgr and ldo at the lock point and on the band end of largest swing, where each pair device's Vbc is read (row vco_vbc); a start-up deck from the loop bench's initial condition and a small-signal deck whose envelope growth gives the start-up margin |
| ldo | bgr and ldo into a 17 mA load (a current source and 20 pF) with load steps, the ss trough of VDDH, PSRR at 1, 10 and 50 MHz split into the ripple current into a held VREG and the output admittance, loop phase margin and gain |
| ldostart | one plain deck (`bench/ldostart.sp`, with `bench/ldostart.py` for its waveform measures): bgr and ldo from a 1 µs VDDH ramp with VDD up, on 147 ohm, which draws nothing at 0 V as the real blocks do; the time to PG's first rise, how often PG rises, VREG where it first rises and when VREG is within 1 % of its end value; at each corner and at the 8 crossings of both supplies' ends with -40 and 125 C at the corner's process (rows ldo_pg_level, ldo_pg_time and their `_cross` rows). The model bench fits its regulator start on the same deck |
| lockdet | vcobuf from a tank at its swing in lock into sspd and lockdet, refbuf and refdet, on a fixed step of T_vco/12 (failure note 230). In CI it first checks the sha256 sums of the sweep's record (vcobuf, refbuf, sspd and lockdet, the blocks that set the tank's swing, the deck code, the bench's constants, the corner header, the kit's model files and the simulator), then one deck starts from the in-lock state that the sweep's lock deck recorded (its settled lock phase, and the slow nodes pinned for the operating point), with the tank at the recorded swing, trims the phase until RST falls, runs 60 ns in lock, steps the phase 0.2 rad below lock for A_s and runs each beat's worst case from the record (8.33 MHz over the arcs of its rise and fall, 10, 12.5 and 20 MHz over the three samples around their chain clock rise), toggles of the chain's clock g counted over the logic's window at every phase and each edge read against the sample before the last sampling edge, since lockdet passes a decision on at the next sample; its own A_s and the replica's in-lock sample at the banks' zero compared with the record's within 2 %; the chain's count to FLAG on an aliased 20 MHz beat scaled by its own A_s, at a 100 ps step, run to a fixed stop past the 16th toggle, with the toggle chain's latch nodes copied onto 1 pF through 10 ohm so that the step control sees their edges, vcobuf and lockdet's decision flops started in one state (failure notes 232 and 234); REF stopped low and high with a disturbance, the operating point on 0.25 ns steps. `make lockdet-sweep` takes the tank's swing from the loop bench's preset deck on bgr and ldo and runs every beat over a whole period at four offsets to the sampling grid, the lock deck with an ideal phase loop on sspd's banks from any phase, one kicked sample and a 0.2 rad step for A_s, and the count and loss decks |
| refloss | refbuf and refdet with the top's wires and the gates of their next stages at the top's sizes (sspd's, lockdet's with its decision flops', and gmpump's clock gates, the CLK_CFG buffer, pfd's clock inverter), clocking the logic through d_cosim; REF from 50 ohm with the lockdet bench's tones and VDD ripple, stopped for 200 ns and back. Two decks start the logic in WARM through the loop bench's wrapper (REF stopped low, and high), and one brings it from reset into BIAS through a CTRL write on the RG pins and runs on to BIAS's end; STATUS is read on RG_RDATA throughout |
| pump | gmpump, lpf, fllpump, vimon, pfd and lvlup, each on transistors, with sources at the filter's compliance points where a pump drives it; the turn-on deck (gmpump, lpf, lvlup, the vco's varactors on VP and VI with its tail off) and two pairs of band-3 oscillator decks for K_P and K_I |
| fllacq | the helper loop's acquisition on transistors (bgr, fllpump, pfd, lpf, divider) around a fitted oscillator stand-in, 6 µs from 50 MHz off on a 50 ps step limit (failure note 220); VREG carries the ldo's own output capacitor (failure note 106). In CI it first checks the sha256 sums of the sweep's record (pfd, fllpump, lpf, the oscillator decks' blocks, the deck code, its own and the vco bench's constants, the corner header, the kit's model files and the simulator), then fits the recorded band and runs the side that the sweep shows to settle later. `make fllacq-sweep` runs both sides |
| divchain | div2q with both spine buffers, both div2h, cml2cmos, tspcdiv4 and the CNT_CLK stage, the CML tails fed by bgr from the corner's 3.3 V input, counted and every interval checked over 384 input cycles at 7.2 and 5.8 GHz |
| tap | div2q's I/Q spacing (worst of four crossing intervals) and duty at the spine crossings with the helper on and off, nominal devices; bgr on transistors from the corner's 3.3 V input feeding div2q, both spinebufs and both div2h, VREG at the corner's edge of its band; the spine swing on 150 fF a line (row spine_swing) and the largest Vbc of div2q and the spinebufs |
| settle | `make settle` only, no row: the vco with the vco bench's tank loads, EN_H high so that the first div2h runs into the second, the bank bits, EN_H, PRE and BYP from 1.2 V levels through sg13_lv inverters and each one's lvlup, and the lpf holding VC and VI with PRE on (gmpump, fllpump and vimon left out), stepped 4 to 2, 4 to 6 and 3 to 4; then the lpf alone with PRE rising, VI loaded by the vco's varactors (tank at rest), fllpump and vimon, from each rail and from a VREG ramp with VC and VI floating or with PRE held through it |
| logic | the logic closed around the real-number plant in Verilator (cold and warm start, relock, losses of reference, straight bands at each corner's band step with 6.4 GHz at every tenth of a step, lock detectors stuck low, stuck high, glitching and chattering, warm starts on both wrong harmonics with and without the override, the band grid across its offsets, bands whose f(VI) bends with 6.4 GHz at each tenth of a band step, WIN written in a SEARCH and a CHECK count, calibration failures, REF_LOST at four clock phases in every state, bad writes; LOCK checked against the tank's frequency at every logic cycle; the plant's parameters there are test conditions set by the bench, not fitted figures), the Icarus reset test, and a reset before the clock (RST_N low from t = 0, a pulse from t = 0, a pulse after a high start) with a fixed random stimulus, run in Icarus and in Verilator and compared cycle by cycle |
| flow | rtl/ through the kit's stock OpenROAD-flow-scripts on ihp-sg13g2 (`flow/config.mk`, `flow/tally_logic.sdc`), one thread; `flow/report.tcl` times the routed layout with its OpenRCX parasitics at the slow and fast Liberty corners with a 5 % derate, REF_LOST and RST_N through the flops' asynchronous arcs included; the routed netlist with the kit's cell models runs beside the RTL through the reset test and the cold start, compared every 1 ns |

The logic's view for integration is the flow bench's result, rebuilt from `rtl/` (top `tally_logic`) at every run and
never committed. `make flow` leaves it in `build/flow/` and a sign-off run in `build/signoff/tally-lock/spec/flow/typ/`,
each under `orfs/results/ihp-sg13g2/tally_logic/base/`: `6_final.v` is the flat netlist of sg13g2 standard cells with
the ports of `rtl/tally_logic.sv`, `6_final.odb`, `6_final.def` and `6_final.gds` the layout, `6_final.spef` its
parasitics and `6_final.sdc` its constraints. VDD and VSS come on a TopMetal1 and TopMetal2 ring, and the signal pins
lie on Metal2 along the top and bottom edges. Take the netlist from a run at the commit of interest.
