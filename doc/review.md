# Design review findings and their tests

Each finding of the plan's design review (tally-lock design review of the plan) has a test or a run in the
project. The state says what the last `signoff run` showed; figures are from the schematic unless said.

| id | finding | test or run | state |
|---|---|---|---|
| R1 | helper loop had no zero | lpf: fllpump drives VI, C_I sits on VC behind R_Z, C2 on VI, BYP_H shorts R_Z; bench fllacq: helper-loop acquisition at typ from ±50 MHz (pfd, fllpump, lpf on transistors; the oscillator and ÷32 a stand-in fitted to the oscillator transistors in the same run) | R1-STATE |
| R2 | bank search too coarse, FSM loops | logic bench closed around the model over band-grid offsets, CAL_FAIL case | open: the search and the logic bench come with the full sequencer |
| R3 | bandwidth taken as the crossover | loop designed for f_c ≈ 3.3 MHz from the measured gains (vco bench K_P, pump bench G_P, lpf R_P); loop bench fc_est_mhz from the phase-step response; model bench bw_mhz and pm_deg | R3-STATE |
| R4 | band overlap fails at ss | vco bench at typ, ss and ff (osc_overlap) | R4-STATE |
| R5 | regulator without headroom at the ss trough | ldo bench at the ss trough: ldo_sat_margin, ldo_psrr_1m, ldo_psrr_10m, ldo_psrr_50m | R5-STATE |
| R6 | loss of reference invisible to the logic | sticky REF_LOST in rtl/ (Icarus testbench cases); model scenarios in SEARCH, FLL and LOCKED | open: the model scenarios come with the model |
| R7 | lock detector chatters in lock | lockdet bench at typ, ss and ff: lockdet_quiet, lockdet_beat10, lockdet_beat20 | R7-STATE |
| R8 | helper load skews I/Q | tap bench with div2h on the tap, EN_H on and off: tap_spacing_on, tap_spacing_off, tap_shift | R8-STATE |
| R9 | warm start too far off frequency | loop bench: init_ferr_mhz and init_phase_deg | R9-STATE |
| R10 | power taken with the helper on | loop bench: power_mw over the last 20 cycles in LOCKED, en_h_max_v over that window | R10-STATE |
| R11 | helper dividers too slow for the search | divchain bench at 7.2 GHz and 5.8 GHz, every corner: divchain_72, divchain_58 | R11-STATE |
| R12 | CI time of the whole loop | make test prints each bench's wall time; the loop bench names its run; ss and ff use the two runs the specification allows | R12-STATE |
