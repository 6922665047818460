# Design review findings and their tests

Each finding of the plan's design review (tally-lock design review of the plan) has a test or a run in the
project. The state says what the last `signoff run` showed; figures are from the schematic unless said.

| id | finding | test or run | state |
|---|---|---|---|
| R1 | helper loop had no zero | lpf: fllpump drives VI, C_I sits on VC behind R_Z, C2 on VI, BYP_H shorts R_Z; bench fllacq: helper-loop acquisition at typ from ±50 MHz (pfd, fllpump, lpf on transistors; the oscillator and ÷32 a stand-in fitted to the oscillator transistors in the same run) | run at typ: settles in 3.5 µs to within 1 MHz from both sides, 0.13 MHz left (fll_settle, fll_err met); ss and ff come with the model's cold start |
| R2 | bank search too coarse, FSM loops | logic bench closed around the model over band-grid offsets, CAL_FAIL case | open: the search and the logic bench come with the full sequencer |
| R3 | bandwidth taken as the crossover | loop designed for f_c ≈ 3.3 MHz from the measured gains (vco bench K_P, pump bench G_P, lpf R_P); loop bench fc_est_mhz from the phase-step response; model bench bw_mhz and pm_deg | gains measured at typ: A_s 0.19 V/rad, K_P 39.8 MHz/V, G_P·R_P 0.36, so f_c = 2.7 MHz at pump trim 01 and 4.0 MHz at trim 11, which the loop bench uses; the model bench is not built, so bandwidth and phase_margin stay pending (failure note 05) |
| R4 | band overlap fails at ss | vco bench at typ, ss and ff (osc_overlap) | met at typ, ss and ff: least overlap 80.5, 54.1 and 113.3% of a step |
| R5 | regulator without headroom at the ss trough | ldo bench at the ss trough: ldo_sat_margin, ldo_psrr_1m, ldo_psrr_10m, ldo_psrr_50m | saturation margin met (0.247 V at the ss trough); PSRR 15.1/10.4/21.4 dB at 1/10/50 MHz (ss): 50 MHz met, 1 and 10 MHz not met after two recorded attempts (failure notes 21, 23), pending |
| R6 | loss of reference invisible to the logic | sticky REF_LOST in rtl/ (Icarus testbench cases); model scenarios in SEARCH, FLL and LOCKED | open: the model scenarios come with the model |
| R7 | lock detector chatters in lock | lockdet bench at typ, ss and ff: lockdet_quiet, lockdet_beat10, lockdet_beat20 | beats of 10 and 20 MHz raise FLAG within one window at typ, ss and ff; quiet in lock at typ and ss, one toggle at ff (pending, failure note 38) |
| R8 | helper load skews I/Q | tap bench with div2h on the tap, EN_H on and off: tap_spacing_on, tap_spacing_off, tap_shift | met at typ, ss and ff: spacing within 0.1 degree with EN_H on and off, shift at most 0.022 degree, duty 50.00% |
| R9 | warm start too far off frequency | loop bench: init_ferr_mhz and init_phase_deg | the loop bench prints both at typ; the warm start writes the override code three logic cycles before enable so the bank has settled (failure note 04) |
| R10 | power taken with the helper on | loop bench: power_mw over the last 20 cycles in LOCKED, en_h_max_v over that window | power_mw is averaged over the last 20 reference cycles in LOCKED with EN_H low; en_h_max_v is printed over that window |
| R11 | helper dividers too slow for the search | divchain bench at 7.2 GHz and 5.8 GHz, every corner: divchain_72, divchain_58 | met at typ, ss and ff: counts exact at 7.2 and 5.8 GHz |
| R12 | CI time of the whole loop | make test prints each bench's wall time; the loop bench names its run; ss and ff use the two runs the specification allows | make test prints each bench's wall time; the whole loop at typ runs over an hour on one core, above the 30-minute aim, because PSP evaluation of about 680 MOS devices costs about 10 ms an iteration; ss and ff exit at once and stay pending |
