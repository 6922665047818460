# Long CI decks under small equivalent changes

This file is written by bench/robust.py (`make robust` for every CI bench at every corner) and is not edited by hand. It ran on commit a54c846, 7 bench runs side by side.

Each CI bench ran whole at each corner that a row runs it at, as CI runs it, and every transient deck that took over 60 CPU s there was run again under each of three changes, the bench whole each time: reltol 5 % tighter, the step limit 5 % shorter, and every timed source 1 fs later (bench/perturb.py says each change exactly). A run misses when a long deck does not run to its end, the bench fails, or a figure moves past its tolerance in bench/robust.py.

The machine's load average was 0.7 at the start and 1.3 at the end, on 8 cores; CPU seconds read while other work shares the machine run up to 2.5 times high.

## Long decks

| deck | corner | change | CPU s | end | applied | figures |
|---|---|---|---|---|---|---|
| loop/match_fit/zero_minus | typ | none | 79.9 | ran to its end |  | 36 figures |
| loop/match_fit/zero_minus | typ | reltol | 96.2 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 36 within tolerance |
| loop/match_fit/zero_minus | typ | tmax | 94.8 | ran to its end | tran maximum step 6.51041666667e-12 (given) to 6.18489583334e-12 | all 36 within tolerance |
| loop/match_fit/zero_minus | typ | edge | 93.7 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15 | all 36 within tolerance |
| loop/match_fit/zero_plus | typ | none | 86.7 | ran to its end |  | 36 figures |
| loop/match_fit/zero_plus | typ | reltol | 99.8 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 36 within tolerance |
| loop/match_fit/zero_plus | typ | tmax | 105.4 | ran to its end | tran maximum step 6.51041666667e-12 (given) to 6.18489583334e-12 | all 36 within tolerance |
| loop/match_fit/zero_plus | typ | edge | 94.2 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15 | all 36 within tolerance |
| loop/whole | typ | none | 1355.2 | ran to its end |  | 36 figures |
| loop/whole | typ | reltol | 1438.2 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 36 within tolerance |
| loop/whole | typ | tmax | 1458.7 | ran to its end | .tran maximum step 3e-12 (given) to 2.85e-12 | all 36 within tolerance |
| loop/whole | typ | edge | 1360.6 | ran to its end | every timed source 1e-15 later: Vref PULSE delay 1.308500e-09 to 1.308501e-09; Vref_mean PWL td=1e-15 | all 36 within tolerance |
| loop/match_fit/zero_minus | ss | none | 74.5 | ran to its end |  | 42 figures |
| loop/match_fit/zero_minus | ss | reltol | 75.0 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 42 within tolerance |
| loop/match_fit/zero_minus | ss | tmax | 90.2 | ran to its end | tran maximum step 6.51041666667e-12 (given) to 6.18489583334e-12 | 12 of 42 past or without a tolerance |
| loop/match_fit/zero_minus | ss | edge | 86.6 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15 | all 42 within tolerance |
| loop/match_fit/zero_plus | ss | none | 84.0 | ran to its end |  | 42 figures |
| loop/match_fit/zero_plus | ss | reltol | 74.9 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 42 within tolerance |
| loop/match_fit/zero_plus | ss | tmax | 77.0 | ran to its end | tran maximum step 6.51041666667e-12 (given) to 6.18489583334e-12 | 12 of 42 past or without a tolerance |
| loop/match_fit/zero_plus | ss | edge | 73.5 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15 | all 42 within tolerance |
| loop/settle | ss | none | 452.6 | ran to its end |  | 42 figures |
| loop/settle | ss | reltol | 440.2 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 42 within tolerance |
| loop/settle | ss | tmax | 463.4 | ran to its end | .tran maximum step 2e-11 (given) to 1.9e-11 | 12 of 42 past or without a tolerance |
| loop/settle | ss | edge | 461.8 | ran to its end | every timed source 1e-15 later: Vref PULSE delay 1.243000e-09 to 1.243001e-09; Vref_mean PWL td=1e-15; model/spice/vco_phase_bhv.spice written in: Bphase time - 1e-15; Bp time - 1e-15; Bn time - 1e-15 | all 42 within tolerance |
| loop/ten | ss | none | 425.2 | ran to its end |  | 42 figures |
| loop/ten | ss | reltol | 406.8 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 42 within tolerance |
| loop/ten | ss | tmax | 429.1 | ran to its end | .tran maximum step 3e-12 (given) to 2.85e-12 | 12 of 42 past or without a tolerance |
| loop/ten | ss | edge | 410.4 | ran to its end | every timed source 1e-15 later: Vref PULSE delay 1.321700e-09 to 1.321701e-09; Vref_mean PWL td=1e-15 | all 42 within tolerance |
| loop/match_fit/zero_minus | ff | none | 86.4 | ran to its end |  | 42 figures |
| loop/match_fit/zero_minus | ff | reltol | 79.9 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | 3 of 42 past or without a tolerance |
| loop/match_fit/zero_minus | ff | tmax | 77.7 | ran to its end | tran maximum step 6.51041666667e-12 (given) to 6.18489583334e-12 | 11 of 42 past or without a tolerance |
| loop/match_fit/zero_minus | ff | edge | 83.3 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15 | all 42 within tolerance |
| loop/match_fit/zero_plus | ff | none | 87.9 | ran to its end |  | 42 figures |
| loop/match_fit/zero_plus | ff | reltol | 80.6 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | 3 of 42 past or without a tolerance |
| loop/match_fit/zero_plus | ff | tmax | 83.1 | ran to its end | tran maximum step 6.51041666667e-12 (given) to 6.18489583334e-12 | 11 of 42 past or without a tolerance |
| loop/match_fit/zero_plus | ff | edge | 78.5 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15 | all 42 within tolerance |
| loop/settle | ff | none | 434.5 | ran to its end |  | 42 figures |
| loop/settle | ff | reltol | 486.5 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | 3 of 42 past or without a tolerance |
| loop/settle | ff | tmax | 545.7 | ran to its end | .tran maximum step 2e-11 (given) to 1.9e-11 | 11 of 42 past or without a tolerance |
| loop/settle | ff | edge | 518.3 | ran to its end | every timed source 1e-15 later: Vref PULSE delay 1.331300e-09 to 1.331301e-09; Vref_mean PWL td=1e-15; model/spice/vco_phase_bhv.spice written in: Bphase time - 1e-15; Bp time - 1e-15; Bn time - 1e-15 | all 42 within tolerance |
| loop/ten | ff | none | 529.7 | ran to its end |  | 42 figures |
| loop/ten | ff | reltol | 603.9 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | 3 of 42 past or without a tolerance |
| loop/ten | ff | tmax | 580.7 | ran to its end | .tran maximum step 3e-12 (given) to 2.85e-12 | 11 of 42 past or without a tolerance |
| loop/ten | ff | edge | 627.7 | ran to its end | every timed source 1e-15 later: Vref PULSE delay 1.251600e-09 to 1.251601e-09; Vref_mean PWL td=1e-15 | all 42 within tolerance |
| loop/ten_op | ff | none | 84.0 | ran to its end |  | 42 figures |
| loop/ten_op | ff | reltol | 78.1 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | 3 of 42 past or without a tolerance |
| loop/ten_op | ff | tmax | 121.8 | aborted (timestep too small, simulation(s) aborted, doanalyses, no such vector, gmin stepping failed, source stepping failed; exit 1): Warning: Dynamic gmin stepping failed | .tran maximum step 3e-12 (given) to 2.85e-12 | 11 of 42 past or without a tolerance |
| loop/ten_op | ff | edge | 85.6 | ran to its end | every timed source 1e-15 later: Vref PULSE delay 1.251600e-09 to 1.251601e-09; Vref_mean PWL td=1e-15 | all 42 within tolerance |
| model/zero_minus | typ | none | 77.7 | ran to its end |  | 36 figures |
| model/zero_minus | typ | reltol | 71.7 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | 5 of 36 past or without a tolerance |
| model/zero_minus | typ | tmax | 70.5 | ran to its end | tran maximum step 6.51041666667e-12 (given) to 6.18489583334e-12 | 8 of 36 past or without a tolerance |
| model/zero_minus | typ | edge | 71.6 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15 | 3 of 36 past or without a tolerance |
| model/zero_plus | typ | none | 82.0 | ran to its end |  | 36 figures |
| model/zero_plus | typ | reltol | 71.9 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | 5 of 36 past or without a tolerance |
| model/zero_plus | typ | tmax | 74.0 | ran to its end | tran maximum step 6.51041666667e-12 (given) to 6.18489583334e-12 | 8 of 36 past or without a tolerance |
| model/zero_plus | typ | edge | 74.1 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15 | 3 of 36 past or without a tolerance |
| model/zero_minus | ss | none | 75.4 | ran to its end |  | 36 figures |
| model/zero_minus | ss | reltol | 69.4 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | 1 of 36 past or without a tolerance |
| model/zero_minus | ss | tmax | 73.1 | ran to its end | tran maximum step 6.51041666667e-12 (given) to 6.18489583334e-12 | 6 of 36 past or without a tolerance |
| model/zero_minus | ss | edge | 73.9 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15 | 3 of 36 past or without a tolerance |
| model/zero_plus | ss | none | 76.9 | ran to its end |  | 36 figures |
| model/zero_plus | ss | reltol | 70.4 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | 1 of 36 past or without a tolerance |
| model/zero_plus | ss | tmax | 68.3 | ran to its end | tran maximum step 6.51041666667e-12 (given) to 6.18489583334e-12 | 6 of 36 past or without a tolerance |
| model/zero_plus | ss | edge | 80.7 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15 | 3 of 36 past or without a tolerance |
| model/zero_minus | ff | none | 83.9 | ran to its end |  | 36 figures |
| model/zero_minus | ff | reltol | 76.2 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | 4 of 36 past or without a tolerance |
| model/zero_minus | ff | tmax | 78.5 | ran to its end | tran maximum step 6.51041666667e-12 (given) to 6.18489583334e-12 | 11 of 36 past or without a tolerance |
| model/zero_minus | ff | edge | 77.8 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15 | 3 of 36 past or without a tolerance |
| model/zero_plus | ff | none | 79.3 | ran to its end |  | 36 figures |
| model/zero_plus | ff | reltol | 87.8 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | 4 of 36 past or without a tolerance |
| model/zero_plus | ff | tmax | 82.3 | ran to its end | tran maximum step 6.51041666667e-12 (given) to 6.18489583334e-12 | 11 of 36 past or without a tolerance |
| model/zero_plus | ff | edge | 81.4 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15 | 3 of 36 past or without a tolerance |
| lockdet/ci | typ | none | 102.9 | ran to its end |  | 29 figures |
| lockdet/ci | typ | reltol | 103.8 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 29 within tolerance |
| lockdet/ci | typ | tmax | 107.0 | ran to its end | tran maximum step 1.30208333333e-11 (given) to 1.23697916666e-11 | all 29 within tolerance |
| lockdet/ci | typ | edge | 109.3 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15; VHELD PWL td=1e-15; VLOOP PWL td=1e-15; VRST PWL td=1e-15 | all 29 within tolerance |
| lockdet/count | typ | none | 116.0 | ran to its end |  | 29 figures |
| lockdet/count | typ | reltol | 107.2 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 29 within tolerance |
| lockdet/count | typ | tmax | 106.5 | ran to its end | tran maximum step 1e-10 (given) to 9.5e-11 | all 29 within tolerance |
| lockdet/count | typ | edge | 107.1 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15; VRST PWL td=1e-15 | all 29 within tolerance |
| lockdet/ci | ss | none | 101.3 | ran to its end |  | 29 figures |
| lockdet/ci | ss | reltol | 105.6 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 29 within tolerance |
| lockdet/ci | ss | tmax | 113.7 | ran to its end | tran maximum step 1.30208333333e-11 (given) to 1.23697916666e-11 | all 29 within tolerance |
| lockdet/ci | ss | edge | 115.2 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15; VHELD PWL td=1e-15; VLOOP PWL td=1e-15; VRST PWL td=1e-15 | all 29 within tolerance |
| lockdet/count | ss | none | 115.1 | ran to its end |  | 29 figures |
| lockdet/count | ss | reltol | 103.3 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 29 within tolerance |
| lockdet/count | ss | tmax | 102.7 | ran to its end | tran maximum step 1e-10 (given) to 9.5e-11 | all 29 within tolerance |
| lockdet/count | ss | edge | 101.1 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15; VRST PWL td=1e-15 | all 29 within tolerance |
| lockdet/ci | ff | none | 118.0 | ran to its end |  | 29 figures |
| lockdet/ci | ff | reltol | 107.5 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 29 within tolerance |
| lockdet/ci | ff | tmax | 109.5 | ran to its end | tran maximum step 1.30208333333e-11 (given) to 1.23697916666e-11 | all 29 within tolerance |
| lockdet/ci | ff | edge | 108.2 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15; VHELD PWL td=1e-15; VLOOP PWL td=1e-15; VRST PWL td=1e-15 | all 29 within tolerance |
| lockdet/count | ff | none | 113.3 | ran to its end |  | 29 figures |
| lockdet/count | ff | reltol | 109.1 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 29 within tolerance |
| lockdet/count | ff | tmax | 109.4 | ran to its end | tran maximum step 1e-10 (given) to 9.5e-11 | all 29 within tolerance |
| lockdet/count | ff | edge | 101.9 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; BTP time - 1e-15; BTN time - 1e-15; VRST PWL td=1e-15 | all 29 within tolerance |
| refloss/bias_low | typ | none | 74.1 | ran to its end |  | 15 figures |
| refloss/bias_low | typ | reltol | 82.9 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 15 within tolerance |
| refloss/bias_low | typ | tmax | 75.6 | ran to its end | tran maximum step 5e-11 (given) to 4.75e-11 | all 15 within tolerance |
| refloss/bias_low | typ | edge | 74.7 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; VTONE0 SIN delay 1e-15 added; VTONE1 SIN delay 1e-15 added; VRIP SIN delay 1e-15 added; V_rst_n PWL td=1e-15; V_rg_addr1 PWL td=1e-15; V_rg_wdata0 PWL td=1e-15; V_rg_we PWL td=1e-15 | all 15 within tolerance |
| refloss/bias_low | ss | none | 78.9 | ran to its end |  | 15 figures |
| refloss/bias_low | ss | reltol | 67.6 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 15 within tolerance |
| refloss/bias_low | ss | tmax | 69.3 | ran to its end | tran maximum step 5e-11 (given) to 4.75e-11 | all 15 within tolerance |
| refloss/bias_low | ss | edge | 69.6 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; VTONE0 SIN delay 1e-15 added; VTONE1 SIN delay 1e-15 added; VRIP SIN delay 1e-15 added; V_rst_n PWL td=1e-15; V_rg_addr1 PWL td=1e-15; V_rg_wdata0 PWL td=1e-15; V_rg_we PWL td=1e-15 | all 15 within tolerance |
| refloss/bias_low | ff | none | 75.2 | ran to its end |  | 15 figures |
| refloss/bias_low | ff | reltol | 76.1 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 15 within tolerance |
| refloss/bias_low | ff | tmax | 78.2 | ran to its end | tran maximum step 5e-11 (given) to 4.75e-11 | all 15 within tolerance |
| refloss/bias_low | ff | edge | 75.9 | ran to its end | every timed source 1e-15 later: VREF PWL td=1e-15; VTONE0 SIN delay 1e-15 added; VTONE1 SIN delay 1e-15 added; VRIP SIN delay 1e-15 added; V_rst_n PWL td=1e-15; V_rg_addr1 PWL td=1e-15; V_rg_wdata0 PWL td=1e-15; V_rg_we PWL td=1e-15 | all 15 within tolerance |
| fllacq/acquire_below | typ | none | 358.8 | ran to its end |  | 3 figures |
| fllacq/acquire_below | typ | reltol | 415.5 | ran to its end | reltol 0.001 (ngspice's default) to 0.00095, a last '.options reltol=0.00095' | all 3 within tolerance |
| fllacq/acquire_below | typ | tmax | 455.3 | ran to its end | .tran maximum step 5e-11 (given) to 4.75e-11 | all 3 within tolerance |
| fllacq/acquire_below | typ | edge | 435.7 | ran to its end | every timed source 1e-15 later: VREF PULSE delay 10n to 1.0000001e-08 | all 3 within tolerance |

## Figures

| bench | corner | figure | baseline | reltol | tmax | edge | tolerance |
|---|---|---|---|---|---|---|---|
| loop | typ | band_vi_v | 1.24888 | 1.24888 (+0) | 1.24449 (-0.00439) | 1.24888 (+0) | 0.006 |
| loop | typ | bank_alternation_deg | -1.02853 | -1.03033 (-0.0018) | -1.02467 (+0.00386) | -1.02853 (+0) | 0.5 |
| loop | typ | cycle_slips | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| loop | typ | en_h_max_v | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0.012 |
| loop | typ | final_error_deg | -9.1521 | -9.12676 (+0.02534) | -9.43358 (-0.2815) | -9.15213 (-3e-05) | 0.5 |
| loop | typ | freq_err_ppm | 8.78699 | 8.92245 (+0.1355) | 8.13246 (-0.6545) | 8.78864 (+0.00165) | 2 |
| loop | typ | init_ferr_mhz | -0.340662 | -0.335915 (+0.004747) | -0.368036 (-0.02737) | -0.340577 (+8.5e-05) | 0.03 |
| loop | typ | last_max_deg | 1.01031 | 1.00328 (-0.00703) | 1.06384 (+0.05353) | 1.0103 (-1e-05) | 0.5 |
| loop | typ | locked | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| loop | typ | model_err_pct | 3.1686 | 3.18616 (+0.01756) | 3.17885 (+0.01025) | 3.16816 (-0.00044) | 1 |
| loop | typ | model_offset_deg | 1.24766 | 1.26505 (+0.01739) | 1.27671 (+0.02905) | 1.24792 (+0.00026) | 0.5 |
| loop | typ | power_mw | 44.9411 | 44.9411 (+0) | 44.9411 (+0) | 44.9411 (+0) | 0.1 |
| loop | typ | preset_vi_v | 1.24532 | 1.24532 (+0) | 1.24082 (-0.0045) | 1.24532 (+0) | 0.006 |
| loop | typ | settle_bw_mhz | 4.83152 | 4.82884 (-0.00268) | 4.83392 (+0.0024) | 4.83168 (+0.00016) | 2 % |
| loop | typ | settle_fit_rms_deg | 0.604908 | 0.605005 (+9.7e-05) | 0.609186 (+0.004278) | 0.60488 (-2.8e-05) | 0.5 |
| loop | typ | settle_pm_deg | 68.5964 | 68.5691 (-0.0273) | 68.5054 (-0.091) | 68.5949 (-0.0015) | 1 |
| loop | typ | settle_scale_i | 1.02785 | 1.02999 (+0.00214) | 1.0324 (+0.00455) | 1.028 (+0.00015) | 2 % |
| loop | typ | settle_scale_p | 0.882865 | 0.882033 (-0.000832) | 0.882979 (+0.000114) | 0.882878 (+1.3e-05) | 2 % |
| loop | typ | ten_correction_sign | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| loop | typ | ten_count | 320 | 320 (+0) | 320 (+0) | 320 (+0) | 0 |
| loop | typ | ten_count_err | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| loop | typ | ten_cycle_slips | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| loop | typ | ten_cycles | 319.902 | 319.902 (+0) | 319.901 (-0.001) | 319.902 (+0) | 0.00138889 |
| loop | typ | ten_final_deg | 7.26147 | 7.32148 (+0.06001) | 6.90709 (-0.3544) | 7.26329 (+0.00182) | 0.5 |
| loop | typ | ten_flag_end | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| loop | typ | ten_gain_v_per_rad | -0.177051 | -0.177031 (+2e-05) | -0.177063 (-1.2e-05) | -0.177044 (+7e-06) | 0.5 % |
| loop | typ | ten_max_error_deg | 42.5934 | 42.595 (+0.0016) | 42.5958 (+0.0024) | 42.5976 (+0.0042) | 0.5 |
| loop | typ | ten_model_vi_ratio | 1.07512 | 1.07411 (-0.00101) | 1.07623 (+0.00111) | 1.07511 (-1e-05) | 0.5 % |
| loop | typ | ten_model_vp_ratio | 1.02622 | 1.02616 (-6e-05) | 1.02642 (+0.0002) | 1.02622 (+0) | 0.5 % |
| loop | typ | ten_ok | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| loop | typ | ten_path_gain_v_per_rad | -0.165458 | -0.165358 (+0.0001) | -0.165784 (-0.000326) | -0.165453 (+5e-06) | 0.5 % |
| loop | typ | ten_preset_deg | 42.5934 | 42.595 (+0.0016) | 42.5958 (+0.0024) | 42.5976 (+0.0042) | 0.5 |
| loop | typ | ten_vi_ratio | 0.676285 | 0.677383 (+0.001098) | 0.670105 (-0.00618) | 0.676296 (+1.1e-05) | 2 % |
| loop | typ | ten_vi_step_mv | -0.738837 | -0.741168 (-0.002331) | -0.725229 (+0.01361) | -0.73893 (-9.3e-05) | 2 % |
| loop | typ | ten_vp_ratio | 0.905407 | 0.905138 (-0.000269) | 0.906378 (+0.000971) | 0.905408 (+1e-06) | 0.5 % |
| loop | typ | ten_vp_slope_mv_per_deg | -1.25543 | -1.2543 (+0.00113) | -1.25926 (-0.00383) | -1.25539 (+4e-05) | 0.5 % |
| loop | ss | band_vi_v | 0.931822 | 0.931823 (+1e-06) | 0.926662 (-0.00516) | 0.931823 (+1e-06) | 0.006 |
| loop | ss | cycle_slips | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| loop | ss | en_h_max_v | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0.012 |
| loop | ss | freq_err_ppm | 6.96308 | 6.96235 (-0.00073) | 7.02341 (+0.06033) | 6.96229 (-0.00079) | 2 |
| loop | ss | init_ferr_mhz | 0.12359 | 0.12363 (+4e-05) | 0.129636 (+0.006046) | 0.123549 (-4.1e-05) | 0.03 |
| loop | ss | locked | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| loop | ss | model_err_pct | 1.56504 | 1.56469 (-0.00035) | 3.20451 (+1.639) **moved +1.639, past 1** | 1.56434 (-0.0007) | 1 |
| loop | ss | model_offset_deg | 0.285495 | 0.285331 (-0.000164) | 0.992385 (+0.7069) **moved +0.7069, past 0.5** | 0.284556 (-0.000939) | 0.5 |
| loop | ss | power_mw | 41.9581 | 41.9581 (+0) | 41.9467 (-0.0114) | 41.9581 (+0) | 0.1 |
| loop | ss | preset_vi_v | 0.949466 | 0.949466 (+0) | 0.944329 (-0.005137) | 0.949466 (+0) | 0.006 |
| loop | ss | settle_bw_mhz | 3.16624 | 3.16604 (-0.0002) | 3.05392 (-0.1123) **moved -0.1123, past 2 %** | 3.16541 (-0.00083) | 2 % |
| loop | ss | settle_cycle_slips | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| loop | ss | settle_fit_rms_deg | 1.23213 | 1.23209 (-4e-05) | 1.23305 (+0.00092) | 1.23274 (+0.00061) | 0.5 |
| loop | ss | settle_freq_err_ppm | 6.96308 | 6.96235 (-0.00073) | 7.02341 (+0.06033) | 6.96229 (-0.00079) | 2 |
| loop | ss | settle_init_ferr_mhz | -0.0185026 | -0.0185008 (+1.8e-06) | -0.0185139 (-1.13e-05) | -0.0185058 (-3.2e-06) | 0.03 |
| loop | ss | settle_init_phase_deg | 50.0112 | 50.0097 (-0.0015) | 50.6587 (+0.6475) **moved +0.6475, past 0.5** | 50.0103 (-0.0009) | 0.5 |
| loop | ss | settle_last_max_deg | 1.02495 | 1.02501 (+6e-05) | 0.997274 (-0.02768) | 1.02491 (-4e-05) | 0.5 |
| loop | ss | settle_locked | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| loop | ss | settle_model_err_pct | 8.53877 | 8.53944 (+0.00067) | 9.01721 (+0.4784) | 8.54212 (+0.00335) | 1 |
| loop | ss | settle_model_offset_deg | -4.06055 | -4.06062 (-7e-05) | -4.11539 (-0.05484) | -4.06053 (+2e-05) | 0.5 |
| loop | ss | settle_pm_deg | 80.7525 | 80.7541 (+0.0016) | 80.9663 (+0.2138) | 80.7539 (+0.0014) | 1 |
| loop | ss | settle_preset_vi_v | 0.950645 | 0.950645 (+0) | 0.945509 (-0.005136) | 0.950645 (+0) | 0.006 |
| loop | ss | settle_scale_i | 0.162797 | 0.162768 (-2.9e-05) | 0.154424 (-0.008373) **moved -0.008373, past 2 %** | 0.162752 (-4.5e-05) | 2 % |
| loop | ss | settle_scale_p | 0.951871 | 0.951865 (-6e-06) | 0.922831 (-0.02904) **moved -0.02904, past 2 %** | 0.951656 (-0.000215) | 2 % |
| loop | ss | ten_correction_sign | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| loop | ss | ten_count | 320 | 320 (+0) | 320 (+0) | 320 (+0) | 0 |
| loop | ss | ten_count_err | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| loop | ss | ten_cycle_slips | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| loop | ss | ten_cycles | 319.929 | 319.929 (+0) | 319.929 (+0) | 319.929 (+0) | 0.00138889 |
| loop | ss | ten_final_deg | 17.7915 | 17.7921 (+0.0006) | 18.8727 (+1.081) **moved +1.081, past 0.5** | 17.7935 (+0.002) | 0.5 |
| loop | ss | ten_flag_end | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| loop | ss | ten_gain_v_per_rad | -0.142428 | -0.142428 (+0) | -0.143967 (-0.001539) **moved -0.001539, past 0.5 %** | -0.142422 (+6e-06) | 0.5 % |
| loop | ss | ten_max_error_deg | 43.5296 | 43.5297 (+0.0001) | 44.5771 (+1.047) **moved +1.047, past 0.5** | 43.5328 (+0.0032) | 0.5 |
| loop | ss | ten_model_vi_ratio | 1.05573 | 1.05577 (+4e-05) | 1.05418 (-0.00155) | 1.05573 (+0) | 0.5 % |
| loop | ss | ten_model_vp_ratio | 0.994674 | 0.994694 (+2e-05) | 0.993089 (-0.001585) | 0.994672 (-2e-06) | 0.5 % |
| loop | ss | ten_ok | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| loop | ss | ten_path_gain_v_per_rad | -0.114554 | -0.114553 (+1e-06) | -0.116058 (-0.001504) **moved -0.001504, past 0.5 %** | -0.11455 (+4e-06) | 0.5 % |
| loop | ss | ten_preset_deg | 43.4001 | 43.4 (-0.0001) | 44.5771 (+1.177) **moved +1.177, past 0.5** | 43.4032 (+0.0031) | 0.5 |
| loop | ss | ten_vi_ratio | 0.994787 | 0.994802 (+1.5e-05) | 0.989008 (-0.005779) | 0.994802 (+1.5e-05) | 2 % |
| loop | ss | ten_vi_step_mv | -0.92269 | -0.922716 (-2.6e-05) | -0.916167 (+0.006523) | -0.922751 (-6.1e-05) | 2 % |
| loop | ss | ten_vp_ratio | 0.871207 | 0.871197 (-1e-05) | 0.868579 (-0.002628) | 0.871208 (+1e-06) | 0.5 % |
| loop | ss | ten_vp_slope_mv_per_deg | -0.921806 | -0.921783 (+2.3e-05) | -0.931093 (-0.009287) **moved -0.009287, past 0.5 %** | -0.921771 (+3.5e-05) | 0.5 % |
| loop | ff | band_vi_v | 1.57981 | 1.57981 (+0) | 1.57625 (-0.00356) | 1.57982 (+1e-05) | 0.006 |
| loop | ff | cycle_slips | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| loop | ff | en_h_max_v | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0.012 |
| loop | ff | freq_err_ppm | 5.54829 | 5.64595 (+0.09766) | 5.09066 (-0.4576) | 5.54185 (-0.00644) | 2 |
| loop | ff | init_ferr_mhz | -0.182764 | -0.141811 (+0.04095) **moved +0.04095, past 0.03** | -0.435243 (-0.2525) **moved -0.2525, past 0.03** | -0.184083 (-0.001319) | 0.03 |
| loop | ff | locked | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| loop | ff | model_err_pct | 4.34237 | 4.38909 (+0.04672) | 4.06305 (-0.2793) | 4.36551 (+0.02314) | 1 |
| loop | ff | model_offset_deg | -2.38473 | -2.41431 (-0.02958) | -2.18582 (+0.1989) | -2.39815 (-0.01342) | 0.5 |
| loop | ff | power_mw | 49.3222 | 49.3221 (-0.0001) | 49.3231 (+0.0009) | 49.3222 (+0) | 0.1 |
| loop | ff | preset_vi_v | 1.56489 | 1.56489 (+0) | 1.56055 (-0.00434) | 1.56488 (-1e-05) | 0.006 |
| loop | ff | settle_bw_mhz | 6.5077 | 6.50759 (-0.00011) | 6.42177 (-0.08593) | 6.50421 (-0.00349) | 2 % |
| loop | ff | settle_cycle_slips | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| loop | ff | settle_fit_rms_deg | 1.22298 | 1.23083 (+0.00785) | 0.996371 (-0.2266) | 1.22586 (+0.00288) | 0.5 |
| loop | ff | settle_freq_err_ppm | 5.54829 | 5.64595 (+0.09766) | 5.09066 (-0.4576) | 5.54185 (-0.00644) | 2 |
| loop | ff | settle_init_ferr_mhz | -0.0424631 | -0.0424731 (-1e-05) | 0.165581 (+0.208) **moved +0.208, past 0.03** | -0.0424725 (-9.4e-06) | 0.03 |
| loop | ff | settle_init_phase_deg | 49.0238 | 49.6202 (+0.5964) **moved +0.5964, past 0.5** | 51.3538 (+2.33) **moved +2.33, past 0.5** | 49.0233 (-0.0005) | 0.5 |
| loop | ff | settle_last_max_deg | 0.751191 | 0.761953 (+0.01076) | 1.05352 (+0.3023) | 0.750848 (-0.000343) | 0.5 |
| loop | ff | settle_locked | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| loop | ff | settle_model_err_pct | 3.57553 | 3.56451 (-0.01102) | 3.48413 (-0.0914) | 3.58959 (+0.01406) | 1 |
| loop | ff | settle_model_offset_deg | -0.996262 | -1.00833 (-0.01207) | -0.866284 (+0.13) | -0.996243 (+1.9e-05) | 0.5 |
| loop | ff | settle_pm_deg | 70.8094 | 70.7604 (-0.049) | 70.4263 (-0.3831) | 70.8443 (+0.0349) | 1 |
| loop | ff | settle_preset_vi_v | 1.56686 | 1.56686 (+0) | 1.56452 (-0.00234) | 1.56685 (-1e-05) | 0.006 |
| loop | ff | settle_scale_i | 0.67794 | 0.680491 (+0.002551) | 0.696451 (+0.01851) **moved +0.01851, past 2 %** | 0.675205 (-0.002735) | 2 % |
| loop | ff | settle_scale_p | 0.927212 | 0.926621 (-0.000591) | 0.908674 (-0.01854) | 0.927202 (-1e-05) | 2 % |
| loop | ff | ten_correction_sign | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| loop | ff | ten_count | 320 | 320 (+0) | 320 (+0) | 320 (+0) | 0 |
| loop | ff | ten_count_err | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| loop | ff | ten_cycle_slips | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| loop | ff | ten_cycles | 319.892 | 319.893 (+0.001) | 319.885 (-0.007) **moved -0.007, past 0.00138889** | 319.892 (+0) | 0.00138889 |
| loop | ff | ten_final_deg | 3.76567 | 4.21218 (+0.4465) | 1.0211 (-2.745) **moved -2.745, past 0.5** | 3.7687 (+0.00303) | 0.5 |
| loop | ff | ten_flag_end | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| loop | ff | ten_gain_v_per_rad | -0.206351 | -0.206073 (+0.000278) | -0.207523 (-0.001172) **moved -0.001172, past 0.5 %** | -0.206345 (+6e-06) | 0.5 % |
| loop | ff | ten_max_error_deg | 42.7856 | 42.8176 (+0.032) | 42.601 (-0.1846) | 42.7892 (+0.0036) | 0.5 |
| loop | ff | ten_model_vi_ratio | 1.08307 | 1.08097 (-0.0021) | 1.10559 (+0.02252) **moved +0.02252, past 0.5 %** | 1.08315 (+8e-05) | 0.5 % |
| loop | ff | ten_model_vp_ratio | 1.0365 | 1.03614 (-0.00036) | 1.03948 (+0.00298) | 1.03651 (+1e-05) | 0.5 % |
| loop | ff | ten_ok | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| loop | ff | ten_path_gain_v_per_rad | -0.20509 | -0.204581 (+0.000509) | -0.207657 (-0.002567) **moved -0.002567, past 0.5 %** | -0.205087 (+3e-06) | 0.5 % |
| loop | ff | ten_preset_deg | 42.7856 | 42.8176 (+0.032) | 42.601 (-0.1846) | 42.7892 (+0.0036) | 0.5 |
| loop | ff | ten_vi_ratio | 0.806961 | 0.809279 (+0.002318) | 0.797804 (-0.009157) | 0.806962 (+1e-06) | 2 % |
| loop | ff | ten_vi_step_mv | -1.06306 | -1.08594 (-0.02288) **moved -0.02288, past 2 %** | -0.924348 (+0.1387) **moved +0.1387, past 2 %** | -1.06319 (-0.00013) | 2 % |
| loop | ff | ten_vp_ratio | 0.97445 | 0.973609 (-0.000841) | 0.978822 (+0.004372) | 0.974457 (+7e-06) | 0.5 % |
| loop | ff | ten_vp_slope_mv_per_deg | -1.63543 | -1.62996 (+0.00547) | -1.66341 (-0.02798) **moved -0.02798, past 0.5 %** | -1.63542 (+1e-05) | 0.5 % |
| model | typ | a_s_v_per_rad | 0.195031 | 0.195043 (+1.2e-05) | 0.194736 (-0.000295) | 0.19503 (-1e-06) | 0.5 % |
| model | typ | assert_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | typ | bw_hi_mhz | 5.25541 | 5.25449 (-0.00092) | 5.2639 (+0.00849) | 5.25105 (-0.00436) | 0.5 % |
| model | typ | bw_lo_mhz | 4.6919 | 4.69094 (-0.00096) | 4.69939 (+0.00749) | 4.6872 (-0.0047) | 0.5 % |
| model | typ | bw_mhz | 5.25541 | 5.25449 (-0.00092) | 5.2639 (+0.00849) | 5.25105 (-0.00436) | 0.5 % |
| model | typ | cold_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | typ | fc_mhz | 3.76427 | 3.76467 (+0.0004) | 3.77021 (+0.00594) | 3.76108 (-0.00319) | 0.5 % |
| model | typ | fz_mhz | 0.721527 | 0.721528 (+1e-06) | 0.721674 (+0.000147) | 0.72219 (+0.000663) | 0.5 % |
| model | typ | gain_scale_hi | 1.32813 | 1.32813 (+0) | 1.32625 (-0.00188) | 1.32875 (+0.00062) | 0.5 % |
| model | typ | gain_scale_lo | 0.726875 | 0.726875 (+0) | 0.725625 (-0.00125) | 0.7275 (+0.000625) | 0.5 % |
| model | typ | gp_rp | 0.480156 | 0.480156 (+0) | 0.48016 (+4e-06) | 0.480156 (+0) | 0.5 % |
| model | typ | k_i_mhz_per_v | 163.468 | 163.468 (+0) | 164.017 (+0.549) | 163.468 (+0) | 0.5 % |
| model | typ | k_p_mhz_per_v | 39.1437 | 39.1436 (-0.0001) | 39.2663 (+0.1226) | 39.1077 (-0.036) | 0.5 % |
| model | typ | lock_centre_placements | 4 | 4 (+0) | 4 (+0) | 4 (+0) | 0 |
| model | typ | lock_off_mhz | 0.0011 | 0.0016 (+0.0005) **moved +0.0005, past 0.5 %** | 0.0006 (-0.0005) **moved -0.0005, past 0.5 %** | 0.003 (+0.0019) **moved +0.0019, past 0.5 %** | 0.5 % |
| model | typ | lock_placements_failed | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | typ | lock_time_design_us | 13.4952 | 14.5552 (+1.06) **moved +1.06, past 0.01** | 14.1552 (+0.66) **moved +0.66, past 0.01** | 10.5152 (-2.98) **moved -2.98, past 0.01** | 0.01 |
| model | typ | lock_time_us | 21.5752 | 21.2552 (-0.32) **moved -0.32, past 0.01** | 21.2852 (-0.29) **moved -0.29, past 0.01** | 16.9352 (-4.64) **moved -4.64, past 0.01** | 0.01 |
| model | typ | lock_worst_placement | 0.1 | 0 (-0.1) **moved -0.1, past 0** | 0 (-0.1) **moved -0.1, past 0** | 0.1 (+0) | 0 |
| model | typ | lock_worst_skew | 2 | 2 (+0) | 2 (+0) | 2 (+0) | 0 |
| model | typ | loop_gain_mhz_per_rad | 3.66562 | 3.66584 (+0.00022) | 3.67158 (+0.00596) | 3.66223 (-0.00339) | 0.5 % |
| model | typ | memory_share | -0.0598828 | -0.0598839 (-1.1e-06) | -0.0598528 (+3e-05) | -0.0598827 (+1e-07) | 0.5 % |
| model | typ | pm_deg | 70.032 | 70.0457 (+0.0137) | 70.0382 (+0.0062) | 70.0213 (-0.0107) | 0.5 % |
| model | typ | pump_tau_i_ns | 1.90066 | 1.88169 (-0.01897) **moved -0.01897, past 0.5 %** | 1.89527 (-0.00539) | 1.90067 (+1e-05) | 0.5 % |
| model | typ | pump_tau_p_ns | 2.11679 | 2.10709 (-0.0097) | 2.112 (-0.00479) | 2.11685 (+6e-05) | 0.5 % |
| model | typ | refloss_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | typ | refloss_fll_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | typ | refloss_search_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | typ | relock_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | typ | sij_est_10m_pp_ps | 0.213008 | 0.212955 (-5.3e-05) | 0.222762 (+0.009754) **moved +0.009754, past 0.5 %** | 0.212731 (-0.000277) | 0.5 % |
| model | typ | sij_est_1m_pp_ps | 0.173061 | 0.173039 (-2.2e-05) | 0.181231 (+0.00817) **moved +0.00817, past 0.5 %** | 0.172967 (-9.4e-05) | 0.5 % |
| model | typ | sij_est_50m_pp_ps | 0.0664289 | 0.0664357 (+6.8e-06) | 0.0682987 (+0.00187) **moved +0.00187, past 0.5 %** | 0.0663511 (-7.78e-05) | 0.5 % |
| model | typ | sij_est_pp_ps | 0.213008 | 0.212955 (-5.3e-05) | 0.222762 (+0.009754) **moved +0.009754, past 0.5 %** | 0.212731 (-0.000277) | 0.5 % |
| model | typ | step_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | typ | step_peak_deg | 30 | 30 (+0) | 30 (+0) | 30 (+0) | 0.5 % |
| model | typ | step_settle_us | 0.4499 | 0.4499 (+0) | 0.4499 (+0) | 0.4499 (+0) | 0.01 |
| model | ss | a_s_v_per_rad | 0.139494 | 0.139491 (-3e-06) | 0.139458 (-3.6e-05) | 0.139493 (-1e-06) | 0.5 % |
| model | ss | assert_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | ss | bw_hi_mhz | 3.77755 | 3.77733 (-0.00022) | 3.78296 (+0.00541) | 3.77857 (+0.00102) | 0.5 % |
| model | ss | bw_lo_mhz | 3.36616 | 3.36597 (-0.00019) | 3.37233 (+0.00617) | 3.36728 (+0.00112) | 0.5 % |
| model | ss | bw_mhz | 3.36616 | 3.36597 (-0.00019) | 3.37233 (+0.00617) | 3.36728 (+0.00112) | 0.5 % |
| model | ss | cold_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | ss | fc_mhz | 2.79783 | 2.79773 (-0.0001) | 2.8025 (+0.00467) | 2.79865 (+0.00082) | 0.5 % |
| model | ss | fz_mhz | 0.534682 | 0.534686 (+4e-06) | 0.533577 (-0.001105) | 0.534509 (-0.000173) | 0.5 % |
| model | ss | gain_scale_hi | 1.6 | 1.6 (+0) | 1.6 (+0) | 1.6 (+0) | 0.5 % |
| model | ss | gain_scale_lo | 0.9825 | 0.9825 (+0) | 0.980625 (-0.001875) | 0.9825 (+0) | 0.5 % |
| model | ss | gp_rp | 0.529212 | 0.529212 (+0) | 0.529214 (+2e-06) | 0.529212 (+0) | 0.5 % |
| model | ss | k_i_mhz_per_v | 140.626 | 140.626 (+0) | 140.632 (+0.006) | 140.626 (+0) | 0.5 % |
| model | ss | k_p_mhz_per_v | 36.9234 | 36.9231 (-0.0003) | 37.0011 (+0.0777) | 36.9353 (+0.0119) | 0.5 % |
| model | ss | lock_centre_placements | 5 | 5 (+0) | 4 (-1) **moved -1, past 0** | 4 (-1) **moved -1, past 0** | 0 |
| model | ss | lock_off_mhz | 0.0024 | 0.0013 (-0.0011) **moved -0.0011, past 0.5 %** | 0.0089 (+0.0065) **moved +0.0065, past 0.5 %** | 0.0024 (+0) | 0.5 % |
| model | ss | lock_placements_failed | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | ss | lock_time_design_us | 15.7752 | 15.7752 (+0) | 15.7752 (+0) | 11.5452 (-4.23) **moved -4.23, past 0.01** | 0.01 |
| model | ss | lock_time_us | 22.5852 | 22.5852 (+0) | 22.5852 (+0) | 18.3552 (-4.23) **moved -4.23, past 0.01** | 0.01 |
| model | ss | lock_worst_placement | -0.4 | -0.4 (+0) | -0.4 (+0) | -0.4 (+0) | 0 |
| model | ss | lock_worst_skew | 2 | 2 (+0) | 2 (+0) | 2 (+0) | 0 |
| model | ss | loop_gain_mhz_per_rad | 2.72575 | 2.72568 (-7e-05) | 2.7308 (+0.00505) | 2.72662 (+0.00087) | 0.5 % |
| model | ss | memory_share | -0.0599919 | -0.0599912 (+7e-07) | -0.0599933 (-1.4e-06) | -0.0599919 (+0) | 0.5 % |
| model | ss | pm_deg | 71.5885 | 71.5893 (+0.0008) | 71.619 (+0.0305) | 71.5927 (+0.0042) | 0.5 % |
| model | ss | pump_tau_i_ns | 2.14806 | 2.15009 (+0.00203) | 2.15157 (+0.00351) | 2.14806 (+0) | 0.5 % |
| model | ss | pump_tau_p_ns | 2.45047 | 2.44931 (-0.00116) | 2.44564 (-0.00483) | 2.45042 (-5e-05) | 0.5 % |
| model | ss | refloss_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | ss | refloss_fll_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | ss | refloss_search_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | ss | relock_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | ss | sij_est_10m_pp_ps | 0.374778 | 0.37477 (-8e-06) | 0.381054 (+0.006276) **moved +0.006276, past 0.5 %** | 0.374913 (+0.000135) | 0.5 % |
| model | ss | sij_est_1m_pp_ps | 0.293955 | 0.293965 (+1e-05) | 0.298644 (+0.004689) **moved +0.004689, past 0.5 %** | 0.293964 (+9e-06) | 0.5 % |
| model | ss | sij_est_50m_pp_ps | 0.0640774 | 0.0640777 (+3e-07) | 0.0648131 (+0.0007357) **moved +0.0007357, past 0.5 %** | 0.0640994 (+2.2e-05) | 0.5 % |
| model | ss | sij_est_pp_ps | 0.374778 | 0.37477 (-8e-06) | 0.381054 (+0.006276) **moved +0.006276, past 0.5 %** | 0.374913 (+0.000135) | 0.5 % |
| model | ss | step_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | ss | step_peak_deg | 30 | 30 (+0) | 30 (+0) | 30 (+0) | 0.5 % |
| model | ss | step_settle_us | 0.6099 | 0.6099 (+0) | 0.6099 (+0) | 0.6099 (+0) | 0.01 |
| model | ff | a_s_v_per_rad | 0.233722 | 0.233699 (-2.3e-05) | 0.233318 (-0.000404) | 0.233722 (+0) | 0.5 % |
| model | ff | assert_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | ff | bw_hi_mhz | 7.08291 | 7.08634 (+0.00343) | 7.07642 (-0.00649) | 7.09712 (+0.01421) | 0.5 % |
| model | ff | bw_lo_mhz | 6.43377 | 6.43721 (+0.00344) | 6.43844 (+0.00467) | 6.44881 (+0.01504) | 0.5 % |
| model | ff | bw_mhz | 7.08291 | 7.08634 (+0.00343) | 7.07642 (-0.00649) | 7.09712 (+0.01421) | 0.5 % |
| model | ff | cold_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | ff | fc_mhz | 4.88682 | 4.88775 (+0.00093) | 4.8871 (+0.00028) | 4.89624 (+0.00942) | 0.5 % |
| model | ff | fz_mhz | 0.934959 | 0.934782 (-0.000177) | 0.923391 (-0.01157) **moved -0.01157, past 0.5 %** | 0.933007 (-0.001952) | 0.5 % |
| model | ff | gain_scale_hi | 1.01438 | 1.01438 (+0) | 1.01563 (+0.00125) | 1.0125 (-0.00188) | 0.5 % |
| model | ff | gain_scale_lo | 0.539375 | 0.539375 (+0) | 0.539375 (+0) | 0.538125 (-0.00125) | 0.5 % |
| model | ff | gp_rp | 0.468867 | 0.468867 (+0) | 0.46889 (+2.3e-05) | 0.468867 (+0) | 0.5 % |
| model | ff | k_i_mhz_per_v | 189.311 | 189.342 (+0.031) | 187.412 (-1.899) **moved -1.899, past 0.5 %** | 189.314 (+0.003) | 0.5 % |
| model | ff | k_p_mhz_per_v | 43.4112 | 43.4265 (+0.0153) | 43.5138 (+0.1026) | 43.5028 (+0.0916) | 0.5 % |
| model | ff | lock_centre_placements | 4 | 4 (+0) | 3 (-1) **moved -1, past 0** | 4 (+0) | 0 |
| model | ff | lock_off_mhz | 0.0114 | 0.0144 (+0.003) **moved +0.003, past 0.5 %** | 0.0271 (+0.0157) **moved +0.0157, past 0.5 %** | 0.0178 (+0.0064) **moved +0.0064, past 0.5 %** | 0.5 % |
| model | ff | lock_placements_failed | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | ff | lock_time_design_us | 14.0352 | 14.8952 (+0.86) **moved +0.86, past 0.01** | 13.9752 (-0.06) **moved -0.06, past 0.01** | 10.6152 (-3.42) **moved -3.42, past 0.01** | 0.01 |
| model | ff | lock_time_us | 20.4952 | 20.3952 (-0.1) **moved -0.1, past 0.01** | 19.7652 (-0.73) **moved -0.73, past 0.01** | 17.3052 (-3.19) **moved -3.19, past 0.01** | 0.01 |
| model | ff | lock_worst_placement | 0.3 | 0.3 (+0) | 0.3 (+0) | 0.3 (+0) | 0 |
| model | ff | lock_worst_skew | 2 | 2 (+0) | 2 (+0) | 2 (+0) | 0 |
| model | ff | loop_gain_mhz_per_rad | 4.7572 | 4.75841 (+0.00121) | 4.76043 (+0.00323) | 4.76724 (+0.01004) | 0.5 % |
| model | ff | memory_share | -0.0503634 | -0.0503632 (+2e-07) | -0.0502231 (+0.0001403) | -0.0503634 (+0) | 0.5 % |
| model | ff | pm_deg | 68.3914 | 68.3804 (-0.011) | 68.5074 (+0.116) | 68.4119 (+0.0205) | 0.5 % |
| model | ff | pump_tau_i_ns | 1.61208 | 1.62557 (+0.01349) **moved +0.01349, past 0.5 %** | 1.62215 (+0.01007) **moved +0.01007, past 0.5 %** | 1.61208 (+0) | 0.5 % |
| model | ff | pump_tau_p_ns | 1.85592 | 1.86301 (+0.00709) | 1.86168 (+0.00576) | 1.85595 (+3e-05) | 0.5 % |
| model | ff | refloss_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | ff | refloss_fll_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | ff | refloss_search_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | ff | relock_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | ff | sij_est_10m_pp_ps | 0.225671 | 0.226083 (+0.000412) | 0.23191 (+0.006239) **moved +0.006239, past 0.5 %** | 0.226304 (+0.000633) | 0.5 % |
| model | ff | sij_est_1m_pp_ps | 0.178981 | 0.179248 (+0.000267) | 0.185117 (+0.006136) **moved +0.006136, past 0.5 %** | 0.179262 (+0.000281) | 0.5 % |
| model | ff | sij_est_50m_pp_ps | 0.101108 | 0.101215 (+0.000107) | 0.102996 (+0.001888) **moved +0.001888, past 0.5 %** | 0.101388 (+0.00028) | 0.5 % |
| model | ff | sij_est_pp_ps | 0.225671 | 0.226083 (+0.000412) | 0.23191 (+0.006239) **moved +0.006239, past 0.5 %** | 0.226304 (+0.000633) | 0.5 % |
| model | ff | step_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| model | ff | step_peak_deg | 30 | 30 (+0) | 30 (+0) | 30 (+0) | 0.5 % |
| model | ff | step_settle_us | 0.3449 | 0.3449 (+0) | 0.3499 (+0.005) | 0.3449 (+0) | 0.01 |
| lockdet | typ | as_record_pct | 0.0212104 | 0.0211676 (-4.28e-05) | 0.966154 (+0.9449) | 0.0212124 (+2e-06) | 1.3 |
| lockdet | typ | as_v_per_rad | 0.188502 | 0.188502 (+0) | 0.190283 (+0.001781) | 0.188502 (+0) | 1.3 % |
| lockdet | typ | ckr_parked_edges | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| lockdet | typ | cks_edge_ps | 30.4615 | 30.4615 (+0) | 30.0916 (-0.3699) | 30.4615 (+0) | 2.7 |
| lockdet | typ | cks_skew_ps | 2.14057 | 2.14054 (-3e-05) | 2.24732 (+0.1068) | 2.14057 (+0) | 0.2 |
| lockdet | typ | count_to_flag | 16 | 16 (+0) | 16 (+0) | 16 (+0) | 0 |
| lockdet | typ | flag_10mhz | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| lockdet | typ | flag_12p5mhz | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| lockdet | typ | flag_20mhz | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| lockdet | typ | flag_8p3mhz | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| lockdet | typ | flag_quiet | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| lockdet | typ | flag_time_us | 0.782672 | 0.782668 (-4e-06) | 0.782669 (-3e-06) | 0.782672 (+0) | 3e-05 |
| lockdet | typ | half_rate_mv | 9.29063 | 9.29047 (-0.00016) | 9.27283 (-0.0178) | 9.29062 (-1e-05) | 0.75 |
| lockdet | typ | held_cm_max_v | 0.544341 | 0.544341 (+0) | 0.54436 (+1.9e-05) | 0.544341 (+0) | 0.0026 |
| lockdet | typ | held_cm_min_v | 0.523368 | 0.523368 (+0) | 0.524062 (+0.000694) | 0.523368 (+0) | 0.0026 |
| lockdet | typ | lock_sample_mv | 13.3728 | 13.3731 (+0.0003) | 12.6048 (-0.768) | 13.3742 (+0.0014) | 2.1 |
| lockdet | typ | lock_sample_record_pct | -0.0474136 | -0.0482418 (-0.0008282) | -0.796419 (-0.749) | -0.047041 (+0.0003726) | 3.5 |
| lockdet | typ | lock_sample_zero_mv | 15.7861 | 15.786 (-0.0001) | 15.6678 (-0.1183) | 15.7862 (+0.0001) | 3.5 % |
| lockdet | typ | lock_toggles | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| lockdet | typ | refdet_false | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| lockdet | typ | refdet_flag_ns | 23.7842 | 23.7847 (+0.0005) | 23.7882 (+0.004) | 23.7842 (+0) | 0.1 |
| lockdet | typ | refdet_high_ns | 23.7877 | 23.7859 (-0.0018) | 23.7894 (+0.0017) | 23.7877 (+0) | 0.1 |
| lockdet | typ | sp_vpp_diff | 0.63751 | 0.637509 (-1e-06) | 0.638114 (+0.000604) | 0.637512 (+2e-06) | 0.0061 |
| lockdet | typ | toggles_10mhz | 16 | 16 (+0) | 16 (+0) | 16 (+0) | 0 |
| lockdet | typ | toggles_12p5mhz | 21 | 21 (+0) | 21 (+0) | 21 (+0) | 0 |
| lockdet | typ | toggles_20mhz | 33 | 33 (+0) | 33 (+0) | 33 (+0) | 0 |
| lockdet | typ | toggles_8p3mhz | 14 | 14 (+0) | 14 (+0) | 14 (+0) | 0 |
| lockdet | typ | toggles_8p3mhz_best | 15 | 15 (+0) | 15 (+0) | 15 (+0) | 0 |
| lockdet | typ | trip_min_mv | 102.066 | 102.066 (+0) | 101.988 (-0.078) | 102.066 (+0) | 4.2 |
| lockdet | ss | as_record_pct | -0.379409 | -0.353679 (+0.02573) | -0.864679 (-0.4853) | -0.379556 (-0.000147) | 1.3 |
| lockdet | ss | as_v_per_rad | 0.137171 | 0.137206 (+3.5e-05) | 0.136502 (-0.000669) | 0.13717 (-1e-06) | 1.3 % |
| lockdet | ss | ckr_parked_edges | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| lockdet | ss | cks_edge_ps | 40.2461 | 40.2461 (+0) | 39.9284 (-0.3177) | 40.2461 (+0) | 2.7 |
| lockdet | ss | cks_skew_ps | 2.95344 | 2.95335 (-9e-05) | 2.94292 (-0.01052) | 2.95344 (+0) | 0.2 |
| lockdet | ss | count_to_flag | 16 | 16 (+0) | 16 (+0) | 16 (+0) | 0 |
| lockdet | ss | flag_10mhz | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| lockdet | ss | flag_12p5mhz | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| lockdet | ss | flag_20mhz | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| lockdet | ss | flag_8p3mhz | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| lockdet | ss | flag_quiet | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| lockdet | ss | flag_time_us | 0.783344 | 0.783336 (-8e-06) | 0.783343 (-1e-06) | 0.783344 (+0) | 3e-05 |
| lockdet | ss | half_rate_mv | 8.95968 | 8.96406 (+0.00438) | 8.99511 (+0.03543) | 8.95969 (+1e-05) | 0.75 |
| lockdet | ss | held_cm_max_v | 0.510445 | 0.510445 (+0) | 0.510598 (+0.000153) | 0.510445 (+0) | 0.0026 |
| lockdet | ss | held_cm_min_v | 0.48741 | 0.48741 (+0) | 0.487411 (+1e-06) | 0.48741 (+0) | 0.0026 |
| lockdet | ss | lock_sample_mv | 13.9797 | 13.9859 (+0.0062) | 14.0031 (+0.0234) | 13.9762 (-0.0035) | 2.1 |
| lockdet | ss | lock_sample_record_pct | 1.48788 | 1.51483 (+0.02695) | 1.6776 (+0.1897) | 1.48665 (-0.00123) | 3.5 |
| lockdet | ss | lock_sample_zero_mv | 15.2063 | 15.2104 (+0.0041) | 15.2348 (+0.0285) | 15.2062 (-0.0001) | 3.5 % |
| lockdet | ss | lock_toggles | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| lockdet | ss | refdet_false | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| lockdet | ss | refdet_flag_ns | 27.7635 | 27.7624 (-0.0011) | 27.765 (+0.0015) | 27.7635 (+0) | 0.1 |
| lockdet | ss | refdet_high_ns | 27.7699 | 27.7693 (-0.0006) | 27.7706 (+0.0007) | 27.7699 (+0) | 0.1 |
| lockdet | ss | sp_vpp_diff | 0.666472 | 0.666472 (+0) | 0.667171 (+0.000699) | 0.666472 (+0) | 0.0061 |
| lockdet | ss | toggles_10mhz | 16 | 16 (+0) | 16 (+0) | 16 (+0) | 0 |
| lockdet | ss | toggles_12p5mhz | 21 | 21 (+0) | 21 (+0) | 21 (+0) | 0 |
| lockdet | ss | toggles_20mhz | 33 | 33 (+0) | 33 (+0) | 33 (+0) | 0 |
| lockdet | ss | toggles_8p3mhz | 14 | 14 (+0) | 14 (+0) | 14 (+0) | 0 |
| lockdet | ss | toggles_8p3mhz_best | 15 | 15 (+0) | 15 (+0) | 15 (+0) | 0 |
| lockdet | ss | trip_min_mv | 84.9172 | 84.9944 (+0.0772) | 84.7503 (-0.1669) | 84.9172 (+0) | 4.2 |
| lockdet | ff | as_record_pct | -0.0972062 | -0.0984114 (-0.001205) | 0.00318366 (+0.1004) | -0.0975916 (-0.0003854) | 1.3 |
| lockdet | ff | as_v_per_rad | 0.217985 | 0.217982 (-3e-06) | 0.218204 (+0.000219) | 0.217984 (-1e-06) | 1.3 % |
| lockdet | ff | ckr_parked_edges | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| lockdet | ff | cks_edge_ps | 23.8053 | 23.1858 (-0.6195) | 23.1522 (-0.6531) | 23.8053 (+0) | 2.7 |
| lockdet | ff | cks_skew_ps | 1.7965 | 1.79578 (-0.00072) | 1.76667 (-0.02983) | 1.7965 (+0) | 0.2 |
| lockdet | ff | count_to_flag | 16 | 16 (+0) | 16 (+0) | 16 (+0) | 0 |
| lockdet | ff | flag_10mhz | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| lockdet | ff | flag_12p5mhz | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| lockdet | ff | flag_20mhz | 1 | 1 (+0) | 1 (+0) | 1 (+0) | 0 |
| lockdet | ff | flag_8p3mhz | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| lockdet | ff | flag_quiet | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| lockdet | ff | flag_time_us | 0.782228 | 0.782212 (-1.6e-05) | 0.782214 (-1.4e-05) | 0.782228 (+0) | 3e-05 |
| lockdet | ff | half_rate_mv | 7.10667 | 7.21299 (+0.1063) | 7.28727 (+0.1806) | 7.10679 (+0.00012) | 0.75 |
| lockdet | ff | held_cm_max_v | 0.575715 | 0.57569 (-2.5e-05) | 0.575221 (-0.000494) | 0.575715 (+0) | 0.0026 |
| lockdet | ff | held_cm_min_v | 0.558187 | 0.558183 (-4e-06) | 0.558419 (+0.000232) | 0.558187 (+0) | 0.0026 |
| lockdet | ff | lock_sample_mv | 10.301 | 10.294 (-0.007) | 8.54712 (-1.754) | 10.292 (-0.009) | 2.1 |
| lockdet | ff | lock_sample_record_pct | -0.598596 | 0.116134 (+0.7147) | -0.450682 (+0.1479) | -0.598913 (-0.000317) | 3.5 |
| lockdet | ff | lock_sample_zero_mv | 12.9149 | 13.0078 (+0.0929) | 12.9341 (+0.0192) | 12.9149 (+0) | 3.5 % |
| lockdet | ff | lock_toggles | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| lockdet | ff | refdet_false | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| lockdet | ff | refdet_flag_ns | 17.9849 | 17.9966 (+0.0117) | 17.9931 (+0.0082) | 17.985 (+0.0001) | 0.1 |
| lockdet | ff | refdet_high_ns | 17.9914 | 17.9922 (+0.0008) | 17.9913 (-0.0001) | 17.9914 (+0) | 0.1 |
| lockdet | ff | sp_vpp_diff | 0.621329 | 0.621337 (+8e-06) | 0.62197 (+0.000641) | 0.621328 (-1e-06) | 0.0061 |
| lockdet | ff | toggles_10mhz | 16 | 16 (+0) | 16 (+0) | 16 (+0) | 0 |
| lockdet | ff | toggles_12p5mhz | 21 | 21 (+0) | 21 (+0) | 21 (+0) | 0 |
| lockdet | ff | toggles_20mhz | 33 | 33 (+0) | 33 (+0) | 33 (+0) | 0 |
| lockdet | ff | toggles_8p3mhz | 14 | 14 (+0) | 14 (+0) | 14 (+0) | 0 |
| lockdet | ff | toggles_8p3mhz_best | 15 | 15 (+0) | 15 (+0) | 15 (+0) | 0 |
| lockdet | ff | trip_min_mv | 98.6672 | 98.65 (-0.0172) | 95.6239 (-3.043) | 98.6672 (+0) | 4.2 |
| refloss | typ | bias_low_cks0_edges | 3 | 3 (+0) | 3 (+0) | 3 (+0) | 0 |
| refloss | typ | bias_low_edge_after_lost_ns | 50.7006 | 50.7034 (+0.0028) | 50.7064 (+0.0058) | 50.7006 (+0) | 0.1 |
| refloss | typ | bias_low_lost_ns | 23.784 | 23.7862 (+0.0022) | 23.7799 (-0.0041) | 23.784 (+0) | 0.1 |
| refloss | typ | bias_low_resume_ns | 1040.72 | 1040.72 (+0) | 1040.73 (+0.01) | 1040.72 (+0) | 0.1 |
| refloss | typ | hold_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| refloss | typ | warm_high_cks0_edges | 2 | 2 (+0) | 2 (+0) | 2 (+0) | 0 |
| refloss | typ | warm_high_edge_after_lost_ns | 71.378 | 71.3779 (-0.0001) | 71.3784 (+0.0004) | 71.378 (+0) | 0.1 |
| refloss | typ | warm_high_gate_ns | 1.97013 | 1.97116 (+0.00103) | 1.96297 (-0.00716) | 1.97013 (+0) | 0.1 |
| refloss | typ | warm_high_lost_ns | 23.7977 | 23.7976 (-0.0001) | 23.7941 (-0.0036) | 23.7977 (+0) | 0.1 |
| refloss | typ | warm_high_resume_ns | 55.723 | 55.7243 (+0.0013) | 55.7264 (+0.0034) | 55.723 (+0) | 0.1 |
| refloss | typ | warm_low_cks0_edges | 3 | 3 (+0) | 3 (+0) | 3 (+0) | 0 |
| refloss | typ | warm_low_edge_after_lost_ns | 53.3668 | 53.3605 (-0.0063) | 53.3656 (-0.0012) | 53.3668 (+0) | 0.1 |
| refloss | typ | warm_low_gate_ns | 1.95949 | 1.95374 (-0.00575) | 1.96373 (+0.00424) | 1.95949 (+0) | 0.1 |
| refloss | typ | warm_low_lost_ns | 23.7887 | 23.7945 (+0.0058) | 23.7907 (+0.002) | 23.7887 (+0) | 0.1 |
| refloss | typ | warm_low_resume_ns | 50.6756 | 50.6696 (-0.006) | 50.6734 (-0.0022) | 50.6756 (+0) | 0.1 |
| refloss | ss | bias_low_cks0_edges | 2 | 2 (+0) | 2 (+0) | 2 (+0) | 0 |
| refloss | ss | bias_low_edge_after_lost_ns | 47.5947 | 47.5971 (+0.0024) | 47.6014 (+0.0067) | 47.5947 (+0) | 0.1 |
| refloss | ss | bias_low_lost_ns | 27.745 | 27.7404 (-0.0046) | 27.7415 (-0.0035) | 27.745 (+0) | 0.1 |
| refloss | ss | bias_low_resume_ns | 1035.92 | 1035.93 (+0.01) | 1035.92 (+0) | 1035.92 (+0) | 0.1 |
| refloss | ss | hold_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| refloss | ss | warm_high_cks0_edges | 2 | 2 (+0) | 2 (+0) | 2 (+0) | 0 |
| refloss | ss | warm_high_edge_after_lost_ns | 66.3299 | 66.3371 (+0.0072) | 66.3233 (-0.0066) | 66.3299 (+0) | 0.1 |
| refloss | ss | warm_high_gate_ns | 1.94075 | 1.92728 (-0.01347) | 1.94621 (+0.00546) | 1.94075 (+0) | 0.1 |
| refloss | ss | warm_high_lost_ns | 27.7581 | 27.7551 (-0.003) | 27.7587 (+0.0006) | 27.7581 (+0) | 0.1 |
| refloss | ss | warm_high_resume_ns | 55.9455 | 55.9245 (-0.021) | 55.9266 (-0.0189) | 55.9455 (+0) | 0.1 |
| refloss | ss | warm_low_cks0_edges | 3 | 3 (+0) | 3 (+0) | 3 (+0) | 0 |
| refloss | ss | warm_low_edge_after_lost_ns | 30.7034 | 30.7032 (-0.0002) | 30.7051 (+0.0017) | 30.7034 (+0) | 0.1 |
| refloss | ss | warm_low_gate_ns | 1.94717 | 1.94855 (+0.00138) | 1.94484 (-0.00233) | 1.94717 (+0) | 0.1 |
| refloss | ss | warm_low_lost_ns | 27.7511 | 27.7498 (-0.0013) | 27.7522 (+0.0011) | 27.7511 (+0) | 0.1 |
| refloss | ss | warm_low_resume_ns | 50.8775 | 50.8824 (+0.0049) | 50.8828 (+0.0053) | 50.8775 (+0) | 0.1 |
| refloss | ff | bias_low_cks0_edges | 3 | 3 (+0) | 3 (+0) | 3 (+0) | 0 |
| refloss | ff | bias_low_edge_after_lost_ns | 35.2253 | 35.2197 (-0.0056) | 35.2282 (+0.0029) | 35.2253 (+0) | 0.1 |
| refloss | ff | bias_low_lost_ns | 17.9959 | 17.9972 (+0.0013) | 17.9851 (-0.0108) | 17.9959 (+0) | 0.1 |
| refloss | ff | bias_low_resume_ns | 1035.55 | 1035.56 (+0.01) | 1035.55 (+0) | 1035.55 (+0) | 0.1 |
| refloss | ff | hold_failures | 0 | 0 (+0) | 0 (+0) | 0 (+0) | 0 |
| refloss | ff | warm_high_cks0_edges | 3 | 3 (+0) | 3 (+0) | 3 (+0) | 0 |
| refloss | ff | warm_high_edge_after_lost_ns | 54.0718 | 54.082 (+0.0102) | 54.0708 (-0.001) | 54.0718 (+0) | 0.1 |
| refloss | ff | warm_high_gate_ns | 1.9734 | 1.95496 (-0.01844) | 1.96147 (-0.01193) | 1.9734 (+0) | 0.1 |
| refloss | ff | warm_high_lost_ns | 18.003 | 17.9949 (-0.0081) | 18.0005 (-0.0025) | 18.003 (+0) | 0.1 |
| refloss | ff | warm_high_resume_ns | 50.5504 | 50.5412 (-0.0092) | 50.5448 (-0.0056) | 50.5504 (+0) | 0.1 |
| refloss | ff | warm_low_cks0_edges | 4 | 4 (+0) | 4 (+0) | 4 (+0) | 0 |
| refloss | ff | warm_low_edge_after_lost_ns | 36.3647 | 36.3763 (+0.0116) | 36.3548 (-0.0099) | 36.3647 (+0) | 0.1 |
| refloss | ff | warm_low_gate_ns | 1.94739 | 1.96423 (+0.01684) | 1.95989 (+0.0125) | 1.94739 (+0) | 0.1 |
| refloss | ff | warm_low_lost_ns | 18.0007 | 17.9919 (-0.0088) | 17.9994 (-0.0013) | 18.0007 (+0) | 0.1 |
| refloss | ff | warm_low_resume_ns | 50.5299 | 50.531 (+0.0011) | 50.5435 (+0.0136) | 50.5299 (+0) | 0.1 |
| fllacq | typ | fll_err_mhz | 0.00282976 | 0.00283648 (+6.72e-06) | 0.0103315 (+0.007502) | 0.00282976 (+0) | 0.04 |
| fllacq | typ | fll_ki_mhz_per_v | 165.297 | 165.297 (+0) | 165.44 (+0.143) | 165.297 (+0) | 0.1 % |
| fllacq | typ | fll_settle_us | 3.275 | 3.28 (+0.005) | 3.25 (-0.025) | 3.275 (+0) | 0.2 |

## Misses

- loop/op_0 at ss, reltol: aborted (singular matrix; exit 0): Warning: singular matrix:  check node vbg
- loop at ss, tmax: model_err_pct moved +1.639, past 1
- loop at ss, tmax: model_offset_deg moved +0.7069, past 0.5
- loop at ss, tmax: settle_bw_mhz moved -0.1123, past 2 %
- loop at ss, tmax: settle_init_phase_deg moved +0.6475, past 0.5
- loop at ss, tmax: settle_scale_i moved -0.008373, past 2 %
- loop at ss, tmax: settle_scale_p moved -0.02904, past 2 %
- loop at ss, tmax: ten_final_deg moved +1.081, past 0.5
- loop at ss, tmax: ten_gain_v_per_rad moved -0.001539, past 0.5 %
- loop at ss, tmax: ten_max_error_deg moved +1.047, past 0.5
- loop at ss, tmax: ten_path_gain_v_per_rad moved -0.001504, past 0.5 %
- loop at ss, tmax: ten_preset_deg moved +1.177, past 0.5
- loop at ss, tmax: ten_vp_slope_mv_per_deg moved -0.009287, past 0.5 %
- loop/op_0 at ss, tmax: aborted (singular matrix; exit 0): Warning: singular matrix:  check node vbg
- loop/op_0 at ss, edge: aborted (singular matrix; exit 0): Warning: singular matrix:  check node vbg
- loop at ff, reltol: init_ferr_mhz moved +0.04095, past 0.03
- loop at ff, reltol: settle_init_phase_deg moved +0.5964, past 0.5
- loop at ff, reltol: ten_vi_step_mv moved -0.02288, past 2 %
- loop at ff, tmax: init_ferr_mhz moved -0.2525, past 0.03
- loop at ff, tmax: settle_init_ferr_mhz moved +0.208, past 0.03
- loop at ff, tmax: settle_init_phase_deg moved +2.33, past 0.5
- loop at ff, tmax: settle_scale_i moved +0.01851, past 2 %
- loop at ff, tmax: ten_cycles moved -0.007, past 0.00138889
- loop at ff, tmax: ten_final_deg moved -2.745, past 0.5
- loop at ff, tmax: ten_gain_v_per_rad moved -0.001172, past 0.5 %
- loop at ff, tmax: ten_model_vi_ratio moved +0.02252, past 0.5 %
- loop at ff, tmax: ten_path_gain_v_per_rad moved -0.002567, past 0.5 %
- loop at ff, tmax: ten_vi_step_mv moved +0.1387, past 2 %
- loop at ff, tmax: ten_vp_slope_mv_per_deg moved -0.02798, past 0.5 %
- loop/settle_op at ff, tmax: aborted (timestep too small, simulation(s) aborted, doanalyses, no such vector; exit 1): Error: Transient op failed, timestep too small
- loop/ten_op at ff, tmax: aborted (timestep too small, simulation(s) aborted, doanalyses, no such vector, gmin stepping failed, source stepping failed; exit 1): Warning: Dynamic gmin stepping failed
- model at typ, reltol: lock_off_mhz moved +0.0005, past 0.5 %
- model at typ, reltol: lock_time_design_us moved +1.06, past 0.01
- model at typ, reltol: lock_time_us moved -0.32, past 0.01
- model at typ, reltol: lock_worst_placement moved -0.1, past 0
- model at typ, reltol: pump_tau_i_ns moved -0.01897, past 0.5 %
- model at typ, tmax: lock_off_mhz moved -0.0005, past 0.5 %
- model at typ, tmax: lock_time_design_us moved +0.66, past 0.01
- model at typ, tmax: lock_time_us moved -0.29, past 0.01
- model at typ, tmax: lock_worst_placement moved -0.1, past 0
- model at typ, tmax: sij_est_10m_pp_ps moved +0.009754, past 0.5 %
- model at typ, tmax: sij_est_1m_pp_ps moved +0.00817, past 0.5 %
- model at typ, tmax: sij_est_50m_pp_ps moved +0.00187, past 0.5 %
- model at typ, tmax: sij_est_pp_ps moved +0.009754, past 0.5 %
- model at typ, edge: lock_off_mhz moved +0.0019, past 0.5 %
- model at typ, edge: lock_time_design_us moved -2.98, past 0.01
- model at typ, edge: lock_time_us moved -4.64, past 0.01
- model at ss, reltol: lock_off_mhz moved -0.0011, past 0.5 %
- model/op_0 at ss, reltol: aborted (singular matrix; exit 0): Warning: singular matrix:  check node vbg
- model at ss, tmax: lock_centre_placements moved -1, past 0
- model at ss, tmax: lock_off_mhz moved +0.0065, past 0.5 %
- model at ss, tmax: sij_est_10m_pp_ps moved +0.006276, past 0.5 %
- model at ss, tmax: sij_est_1m_pp_ps moved +0.004689, past 0.5 %
- model at ss, tmax: sij_est_50m_pp_ps moved +0.0007357, past 0.5 %
- model at ss, tmax: sij_est_pp_ps moved +0.006276, past 0.5 %
- model/op_0 at ss, tmax: aborted (singular matrix; exit 0): Warning: singular matrix:  check node vbg
- model at ss, edge: lock_centre_placements moved -1, past 0
- model at ss, edge: lock_time_design_us moved -4.23, past 0.01
- model at ss, edge: lock_time_us moved -4.23, past 0.01
- model/op_0 at ss, edge: aborted (singular matrix; exit 0): Warning: singular matrix:  check node vbg
- model at ff, reltol: lock_off_mhz moved +0.003, past 0.5 %
- model at ff, reltol: lock_time_design_us moved +0.86, past 0.01
- model at ff, reltol: lock_time_us moved -0.1, past 0.01
- model at ff, reltol: pump_tau_i_ns moved +0.01349, past 0.5 %
- model at ff, tmax: fz_mhz moved -0.01157, past 0.5 %
- model at ff, tmax: k_i_mhz_per_v moved -1.899, past 0.5 %
- model at ff, tmax: lock_centre_placements moved -1, past 0
- model at ff, tmax: lock_off_mhz moved +0.0157, past 0.5 %
- model at ff, tmax: lock_time_design_us moved -0.06, past 0.01
- model at ff, tmax: lock_time_us moved -0.73, past 0.01
- model at ff, tmax: pump_tau_i_ns moved +0.01007, past 0.5 %
- model at ff, tmax: sij_est_10m_pp_ps moved +0.006239, past 0.5 %
- model at ff, tmax: sij_est_1m_pp_ps moved +0.006136, past 0.5 %
- model at ff, tmax: sij_est_50m_pp_ps moved +0.001888, past 0.5 %
- model at ff, tmax: sij_est_pp_ps moved +0.006239, past 0.5 %
- model at ff, edge: lock_off_mhz moved +0.0064, past 0.5 %
- model at ff, edge: lock_time_design_us moved -3.42, past 0.01
- model at ff, edge: lock_time_us moved -3.19, past 0.01

## Benches without a long deck

- vco at typ: no transient deck over 60 CPU s
- vco at ss: no transient deck over 60 CPU s
- vco at ff: no transient deck over 60 CPU s
- ldo at typ: no transient deck over 60 CPU s
- ldo at ss: no transient deck over 60 CPU s
- ldo at ff: no transient deck over 60 CPU s
- pump at typ: no transient deck over 60 CPU s
- pump at ss: no transient deck over 60 CPU s
- pump at ff: no transient deck over 60 CPU s
- divchain at typ: no transient deck over 60 CPU s
- divchain at ss: no transient deck over 60 CPU s
- divchain at ff: no transient deck over 60 CPU s
- tap at typ: no transient deck over 60 CPU s
- tap at ss: no transient deck over 60 CPU s
- tap at ff: no transient deck over 60 CPU s
- logic: left out, no transistor deck (the logic is a digital simulation that no transistor corner bears on)
- flow: left out, no transistor deck (the flow times the logic at the kit's own slow and fast Liberty corners, which no transistor corner bears on)
