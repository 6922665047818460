# The whole loop deck at typ

`make loop CORNER=typ` runs the loop bench's whole 40-cycle deck. Every block is on transistors, the logic runs
through d_cosim, and the loop starts from the warm-start preset with a phase error. It takes about an hour on one
core, so it runs outside `signoff run`, where the ten-cycle and settling runs stand in for it at every corner. We
list each recorded run here with the commit it ran on, including runs that missed a row. All figures are from the
schematic netlists.

| commit | pump trim | preset (deg) | free-running error (MHz) | locked | slips | freq_err (ppm) | power (mW) | bank alternation (deg) | model_err_pct | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| fc15f30 | 11 | 41.0 | +0.35 | 1 | 0 | 10.6 | 45.1 | −1.9 | not built | 61 |
| 19fe976 | 01 | 34.1 | −0.14 | 1 | 0 | 23.4 (missed) | 45.0 | −2.0 | not built | 64 |
| 94bfef4 | 01 | 50.1 | −0.22 | 1 | 0 | 11.5 | 45.2 | +0.80 | 8.2 | 36 |

On 19fe976 the run held lock and did not slip. Its sampled phase still crept towards the lock point over the last
20 cycles, and loop_freq read 23.4 ppm against its limit of 20. This is the integral path's slow tail at pump trim 01
(failure note 95). On the same commit the settling run at typ read 16.3 ppm.

The fc15f30 run was the `signoff run` of that commit's clean-clone CI, when the whole deck was still sign-off's run
at typ. The 19fe976 run is `make loop CORNER=typ DECK=whole` on a clean clone, run beside that commit's CI. It
printed no model_err_pct, because the comparison with the model is not built.

Since the loop bench's runs start at t = 0 in the warm-start state, the whole deck starts the same way: the logic in
WARM from the operating point, the tank from an initial condition across it, and 40 reference cycles from the first
sampling edge, with no register write or reset release on transistors.

The 94bfef4 run is `make loop CORNER=typ` in the working tree of that commit, beside a clean-clone CI run. It started
at t = 0 with the pump's new turn-on and lpf's scaled R_P and C_I + C2 (failure notes 110, 117, 126), held lock
with no slip and read 11.5 ppm over its last 20 cycles, within loop_freq's 20. The model's plant, run from the same
preset, stayed within 8.2 % of the run's sampled errors (model_err_pct), and the crossover estimated from the early
decay was 4.22 MHz. Its free-running error is the run's own tank frequency less K_P and K_I times VP's and VI's
excursions.
