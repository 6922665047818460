# Real-number model of tally-lock

The model closes the loop around the logic in SystemVerilog. `model/sv/tally_plant.sv` joins one model a block,
each written as the block's equation with the architecture's symbols, and runs in Icarus and Verilator. Every
parameter comes from a `name value` file (SI units) named by the plusarg `+params=FILE`. The model bench writes that
file from its own block decks at the corner it runs; `tests/cases/plant_design.params` holds design values for
benches that need the plant without a corner.

## Time base

The plant advances on a fixed step of 0.25 ns, 20 steps a reference period. States (the tank phase, the filter's
voltages, the held sample, the divider chain) move on the rising step edge, and values derived from them (the
frequency, the pump currents, vimon's flags) on the falling one, so each block integrates a step from the states at
its start. REF rises on a step edge; CKS0, the logic clock, toggles a quarter step after each REF edge, so the
logic never clocks on a step edge. A cold start of 20 us runs in about 5 s in Icarus and under 0.5 s in Verilator.

## Ports

The plant's inputs are the outputs of `tally_logic` and its outputs are the logic's inputs; `rst_n` and the
register port stay with the testbench.

| port | dir | width | meaning |
|---|---|---|---|
| en_ss, en_fll, byp, pre, en_h | in | 1 | pump enables, R_Z bypass, filter preset, helper power |
| bank | in | 3 | bank code; a set bit lowers the frequency |
| trim | in | 2 | pump trim, selects G_P and G_I |
| ld_rst | in | 1 | lock detector reset, high outside the window |
| cnt_en, pfd_en, vim_en | in | 1 | cml2cmos run, PFD enable, vimon enable |
| supply_on | in | 1 | scenario: the 3.3 V input present |
| ref_run | in | 1 | scenario: the reference running; low stops REF and with it the logic clock |
| phase_step | in | 1 | scenario: each rising edge steps the reference phase by STEP_DEG at the tank (parameter, 30 deg) |
| clk | out | 1 | CKS0, REF/2 |
| pg, flag, lo, hi, ref_lost | out | 1 | ldo PG, lockdet FLAG, vimon LO and HI, refdet REF_LOST |
| cnt_clk | out | 1 | CNT_CLK, f/64 |
| cnt_state | out | 2 | {DIVQ1, DIVQ0} of tspcdiv4; with CNT_CLK the chain's count of f/8 edges |

The chain is a ripple of TSPC stages that each toggle on their clock's rising edge, and it keeps its state while
CNT_EN or EN_H is low. Scenario code reads `frequency`, `vi`, `vc`, `vp`, `held` and `theta` inside the plant.

## Parameters

| name | unit | block and meaning |
|---|---|---|
| ldo_vreg, ldo_pg_delay | V, s | VREG, and the time from the input's rise to PG |
| osc_points_B | 1 | number of points (2 to 8) of band B's f(VI), B = 0 to 7 |
| osc_vi_B_K, osc_f_B_K | V, Hz | point K of band B at VP = osc_vp0, VREG = osc_vreg0, in rising VI |
| osc_vp0, osc_vreg0 | V | the tables' VP and VREG |
| osc_k_p, osc_k_vreg | Hz/V | K_P and K_VREG |
| osc_k_i, osc_vi_lock, osc_band_lock | Hz/V, V, 1 | K_I at the loop bench's preset VI, the VI of 6.4 GHz in the tables, and the loop bench's band |
| sampler_a_s | V/rad | A_s of the held sample |
| pump_g_p_T, pump_g_i_T | A/V | G_P and G_I at trim T = 0 to 3 |
| lpf_r_p, lpf_c_p, lpf_v_b | ohm, F, V | R_P, the ripple capacitance on VP with the P varactor, the bias V_B |
| lpf_c_i, lpf_r_z, lpf_c_2, lpf_r_pre | F, ohm, F, ohm | C_I, R_Z, C2 with the I varactor, and the preset switch |
| fll_i_up, fll_i_dn, pfd_t_reset | A, A, s | fllpump's currents and the PFD's reset pulse |
| lockdet_a_s, lockdet_v_os | V/rad, V | the replica's sample and the comparator's offset |
| vimon_lo, vimon_hi | V | vimon's thresholds on VI |
| refdet_delay | s | last REF edge to REF_LOST |

A missing name, a name given twice, a line that is not a pair, or a value out of its physical range (a capacitance
that is not positive, G_P and G_I of opposite sign) stops the simulation at time zero.

## Block equations

- Oscillator: f = f_B(VI) + K_P (VP − VP0) + K_VREG (VREG − VREG0), with f_B piecewise linear through the band's
  points and flat beyond them. The tank's phase integrates f.
- Sampler and pump: on each REF edge v_s = A_s sin(θ), with θ the tank's phase less the reference's; the holding bank
  drives i_P = G_P v_s and i_I = G_I v_s for the whole period (D = 1), both zero with EN_SS low.
- Filter: VP = V_B + R_P i_P through the pole of R_P and C_P; C_I on VC; R_Z from VC to VI with C2 on VI; BYP pools
  C_I and C2 on one node; PRE pulls VC and VI to V_B through R_pre.
- Helper: div2q and two div2h give f/8 to cml2cmos, tspcdiv4 gives FBCK = f/32, tspc2 gives CNT_CLK. The tri-state
  PFD sets UP on REF and DN on FBCK, and a reset of t_reset leaves only the currents' difference; fllpump drives VI.
- Lock detector: v_r = A_r sin(θ) on each REF edge against V_OS, whose decision reaches CMP at the next REF edge; a
  chain of five stages counts CMP's rising edges and FLAG rises at 16, until LD_RST.
- vimon: LO for VI < V_LO, HI for VI > V_HI, both low with EN low. refdet: REF_LOST once no REF edge has come for
  t_d. ldo: PG t_pg after the input rises.

## Model bench

`make model CORNER=x` runs the command bench `model` at that corner. It runs the block decks, writes the plant's
file `plant.params` to its run folder, prints every value on stderr, computes the linear loop, and runs the six
scenarios in Icarus. Nothing is read from an earlier run, no deck runs twice, and no fit input is a typed value of
a circuit quantity. The decks are those of the block benches where one fits, and the model's own shorter decks where
the block bench's deck is longer than the model needs. They run in this order, because the later ones take the
operating point of the earlier:

| parameters | deck | bench it comes from |
|---|---|---|
| osc bands | bands 0 and 7 at VI 0.63, 0.73, 1.77 and 1.87 V, each from its own operating point; the bands between from the bank's binary weighting | own, on vco's deck |
| osc_k_p, osc_vi_lock | the loop's band (band 3) at 6.4 GHz ± 0.05 V of VI, each with a 0.1 V step of VP; one more deck when 6.4 GHz lies outside | own, on vco's deck |
| osc_k_vreg | band 3 between those two VI, VREG (vco and its loads) 0.1 V higher, from its own operating point | own, on vco's deck |
| osc_k_i, and the tank's swing and the operating point for the decks below | the preset deck: band 3 at osc_vi_lock, fed by bgr and ldo as in the top; K_I is the slope of the band 3 decks at its preset VI | loop (`regulated_preset`) |
| the P and I varactors' capacitance | the vco alone at the preset's VREG, VP and VI, AC sources on VP and VI at 1 MHz | own, on vco's circuit |
| sampler_a_s, lockdet_a_s, lockdet_v_os | one scan of the carrier's phase, π/10 an edge over 4.3 rad, at the preset deck's swing; sspd's and the replica's held nodes and CMP | own, on lockdet's circuit |
| pump_g_p_T, pump_g_i_T, fll_i_up, fll_i_dn, vimon_lo, vimon_hi | DC sweeps | pump |
| pfd_t_reset | the PFD transient, stopped after the second REF edge | pump, shortened |
| lpf_r_p, lpf_c_p | impedance at IP with the measured P varactor on VP | pump, with that load |
| lpf_c_i, lpf_c_2, lpf_r_z, lpf_v_b, lpf_r_pre | AC sources on VC and VI at 100 kHz with the measured varactors on VP and VI, DC with PRE on and off | own |
| ldo_vreg, ldo_pg_delay | DC at 17 mA, start-up from a 1 us VDDH ramp | ldo |
| refdet_delay | the loss deck's circuit, REF stopped low, without the disturbance | own, on lockdet's |

The scan's carrier is lockdet's, scaled so that its differential swing is the preset deck's. At typ, ss and ff that
deck measures 1.086, 1.248 and 0.956 V pp, where lockdet's own scans are driven at 1.069, 1.018 and 1.100 V pp. The
varactor deck gives 54 to 60 fF on VP and 201 to 293 fF on VI at the three corners (VP's 20 fF of wire is the lpf's
own).

A block deck that fails, a gain of the wrong sign or a value out of its range stops the bench with its reason.
K_VREG is the pushing at fixed VI and VP, so it is large and negative (the varactors see the tank's VREG less VI
and VP); the supply-jitter estimate adds K_I and K_P back as VI and VP follow VREG through the filter.

### Oscillator decks

The model's oscillator decks are vco's deck (the tank with all its loads, 3 ps steps) on a shorter schedule. A
6 mA kick starts the tank near its full swing, REF stays low, and each deck holds one to three windows:

| decks | first window after the kick | window | after a step |
|---|---|---|---|
| bands 0 and 7 | 1.0 ns | 0.75 ns | |
| lock band | 1.5 ns | 1.2 ns | 0.8 ns |

The model needs from the oscillator what the logic and the loop act on:
- Each band's frequency at mid-window, where the search counts it against 6.4 GHz and compares the two bands that
  bracket it, and at the window's ends, where CENTRE moves a band. At VI 1.25 V the band nearest 6.4 GHz is 11 MHz
  below it at typ, 20 MHz above at ss and 26 MHz above at ff, and the others are 55 MHz or more away, so a few MHz
  serve.
- The lock band's K_I and K_P to about 2 %, since the crossover scales with K_P, and its VI at 6.4 GHz to 5 mV,
  which is 0.7 MHz and well inside the loop's pull-in.
- K_I at the window's ends on every band the search can leave the loop on. The varactors' C-V steps bend f(VI),
  so there K_I is 0.27 to 0.8 of band 3's at its preset VI.

Stepping the bank bits inside one deck does not work (failure note 84), so the bench measures bands 0 and 7 and takes
the bands between from 1/f² moving in equal steps, the bits being binary-weighted capacitors. On the parameter files
of the clean-clone CI run, where every band was measured, that rule is within 2.8 MHz at every band end at the three
corners (the largest at ss, band 4 at 1.87 V), and within 1.0 MHz on the lock band. A 6 mA kick reads band 0 within
1.5 MHz of its settled frequency 1 ns after the kick at typ, against 6 MHz for vco's 200 µA kick. In the lock band's
decks the kick's drift is under 0.3 MHz after 1.5 ns. Read 0.5 ns after VP's 0.1 V steps, K_P came out 3 % under
vco's, whose two VP decks each start from their own operating point; 0.8 ns brings it within 2.2 % at typ.

Every band's table holds the window's ends (0.63 and 1.87 V) and a point 0.1 V inside each, and the lock band's
decks are merged into its own. Each of these VI is a deck from its own operating point: a 0.1 V step of VI is some
5 % short 0.5 ns after it, while two decks started alike share most of the kick's drift, so the end segments give K_I
at the ends. K_P is the mean of a 0.1 V step up at the lower VI and a 0.1 V step down at the higher one. The VI guess
is band 3's table interpolated at 6.4 GHz; when the crossing falls outside the two decks around it, the bench runs a
third deck beyond it.

The lock band is the loop bench's override band, band 3, so the warm-start scenarios and the linear loop sit where
the loop runs. The loop bench's preset deck (`regulated_preset` in the loop bench) is called on band 3 with the
model's crossing and K_I. It moves VI to the value that gives 6.4 GHz with bgr and ldo feeding the tank, and its
window gives the tank's swing, VREG and VP there. osc_k_i is the slope of band 3's decks at that VI, and the
plant's tables stay those of the 2.5 V supply.

### Phase scan

One deck scans the carrier's phase at π/10 an edge (a 10 MHz offset from 6.4 GHz) over the span that holds, at all
three corners, a zero of the held sample and a pass of the replica's sample rising through V_OS. The fit of each
bank's held sample as a sin ψ + b cos ψ + c runs from the second cycle on. A_s is the slope of the two banks' mean
fit at its zero, for sspd and for the replica. V_OS is taken midway between the highest rising sample with CMP low
and the lowest with CMP high, read 4 ns after each edge. The comparator trips some 30 mV higher on a rising sample
than on a falling one at typ, and FLAG counts CMP's rising edges, so only rising samples count (failure note 83).

The held sample is not a pure sine of the phase, and its slope depends on the scan's rate. Fitted on the earlier
bench's two scans at π/32 an edge, each covering one of its zeros, sspd's A_s at typ was 0.196 V/rad at the zero where
the sample falls and 0.184 V/rad at the one where it rises, and the earlier bench kept their mean, 0.190 V/rad. The
single scan fits one sine over both sides of the rising zero, where lockdet's in-lock deck places the lock, and gives
0.175 V/rad at typ. That is 4 % under the slow scan at the same zero, from the faster rate: π/16, π/12 and π/10 an
edge gave 0.178, 0.176 and 0.175 V/rad. If the slow scan is the loop's, the model's bandwidth is some 4 % low, which
matters at ss.

At π/10 an edge the rising samples near the threshold lie 30 to 50 mV apart, so one run brackets V_OS to about
±25 mV (0.084 to 0.136 V at typ). The three scans run at typ bracket it at 0.085 to 0.099 V (π/16), 0.041 to
0.097 V (π/12) and 0.084 to 0.136 V (π/10). The cold start locked at 15.52 µs at typ with V_OS at 0.055, 0.069,
0.092 and 0.110 V, so the scenarios do not need it closer.

### Loop model

The loop model is L(s) = A_s H_0(s) [G_P R_P K_P / (1 + s R_P C_P) + G_I K_I / (s (C_I + C2))] 2π / s, with
H_0 = (1 − e^(−sT)) / (sT) the hold of one reference period, at the operating pump trim (code 01, TRIM in
`model/linear_loop.py`). The scenarios take the code as `+trim` and write CTRL's trim field, `field_for(TRIM)` = 0,
as `+trim_field`.

The bench closes the loop at several operating points that differ only in K_I:
- band 3 at its preset VI, with osc_k_i;
- every band whose table holds 6.4 GHz between the window's ends, the bands the search, FLL and CENTRE can leave
  the loop on, at each end, with the slope of the table's end segment (0.63 to 0.73 V and 1.77 to 1.87 V).

Each point's bandwidth, phase margin, f_c and f_z is printed on stderr. `bw_mhz` is the −3 dB point of
H = L / (1 + L) at the point whose bandwidth lies nearest a limit of the bandwidth row (read from the limits file,
as a ratio) and `pm_deg` the least margin where |L| = 1. `fc_mhz` and `fz_mhz` are those of band 3 at its preset.

The supply-jitter estimate takes the ldo's PSRR deck at the corner (VREG loaded by 17 mA and 20 pF, not by the real
blocks), 25 mV peak on VDDH, the pushing K_VREG + K_I + K_P (V_B/VREG + s R_P C_P) / (1 + s R_P C_P), and |1 − H|. It is an
estimate from the model and not the ripple bench's figure.

| figure | unit | meaning |
|---|---|---|
| bw_mhz, pm_deg | MHz, deg | closed-loop −3 dB bandwidth and phase margin, the worst of the operating points |
| fc_mhz, fz_mhz | MHz | crossover of L and the zero G_I K_I / (2π G_P R_P K_P (C_I + C2)), band 3 at its preset |
| lock_time_us | us | power-up to LOCK in the cold start; not printed when LOCK never rises |
| cold_failures, relock_failures, refloss_failures, refloss_search_failures, refloss_fll_failures, step_failures | 1 | failed assertions of each scenario |
| assert_failures | 1 | their sum |
| step_peak_deg, step_settle_us | deg, us | largest sampled error after a 30 degree step, and the time to stay within 1 degree |
| sij_est_1m_pp_ps, sij_est_10m_pp_ps, sij_est_50m_pp_ps, sij_est_pp_ps | ps | supply-induced jitter estimate at each tone and the worst |

## Results

The model bench at pump trim 01 in the clean-clone CI run on commit 719e92a (schematic block decks, the oscillator
decks with the tank's loads of the vco bench, lpf with R_P and C_I + C2 scaled by 1.15), figures from the model.

| figure | typ | ss | ff | limit |
|---|---|---|---|---|
| bw_mhz (worst point) | 5.61 | 3.22 | 7.11 | 3 to 8 |
| pm_deg (worst point) | 73.2 | 73.4 | 70.9 | >= 50 |
| fc_mhz, fz_mhz (band 3 at its preset) | 4.24, 0.693 | 2.83, 0.555 | 5.19, 0.973 | |
| sij_est_pp_ps (estimate) | 0.27 (1 MHz) | 0.77 (1 MHz) | 0.06 (10 MHz) | 2 at ss, for the ripple bench |
| assert_failures | 0 | 0 | 0 | 0 |
| lock_time_us | 15.5 | 15.9 | 15.2 | <= 20 (stretch 10) |
| step_settle_us | 0.43 | 0.60 | 0.33 | |
| CPU (s), cpu_s.txt | 161.0 | 170.0 | 168.9 | 300 |

Every point is inside its limits. The narrowest is band 3 at the top of vimon's window at ss, 7 % above 3 MHz, and
the widest band 3 at its preset at ff, 11 % under 8 MHz. The cold start locks within the 20 µs row at every corner
but not within the stretch row's 10 µs.

Each operating point of the linear loop, from the bench's stderr in `signoff sim` runs of the same commit's
circuits (K_I in MHz/V, bandwidth in MHz, phase margin in degrees). Only band 3 holds 6.4 GHz between the window's
ends at ss.

| corner | point | K_I | bw | pm | f_z (MHz) |
|---|---|---|---|---|---|
| typ | band 3 at its preset VI | 155.9 | 5.61 | 73.2 | 0.693 |
| typ | band 2, VI 0.63 to 0.73 V | 122.9 | 5.45 | 75.1 | 0.546 |
| typ | band 2, VI 1.77 to 1.87 V | 61.3 | 5.13 | 78.8 | 0.273 |
| typ | band 3, VI 0.63 to 0.73 V | 117.1 | 5.42 | 75.5 | 0.520 |
| typ | band 3, VI 1.77 to 1.87 V | 55.2 | 5.10 | 79.2 | 0.245 |
| ss | band 3 at its preset VI | 149.2 | 3.67 | 73.4 | 0.555 |
| ss | band 3, VI 0.63 to 0.73 V | 119.4 | 3.55 | 75.5 | 0.444 |
| ss | band 3, VI 1.77 to 1.87 V | 39.8 | 3.22 | 81.5 | 0.148 |
| ff | band 3 at its preset VI | 182.1 | 7.11 | 70.9 | 0.973 |
| ff | band 2, VI 0.63 to 0.73 V | 94.6 | 6.58 | 76.0 | 0.506 |
| ff | band 2, VI 1.77 to 1.87 V | 102.3 | 6.63 | 75.5 | 0.547 |
| ff | band 3, VI 0.63 to 0.73 V | 89.6 | 6.54 | 76.3 | 0.479 |
| ff | band 3, VI 1.77 to 1.87 V | 96.3 | 6.59 | 75.9 | 0.515 |

Before R_P and C_I + C2 were scaled, the same points gave 4.39 / 2.79 / 6.23 MHz as the worst (failure note 117).
Before this change the bench closed the loop at one point, its lock band at the crossing of 6.4 GHz, and gave
5.11 / 3.11 / 6.67 MHz and 71.2 / 70.5 / 72.0 degrees (band 3 at typ and ss, band 2 at 1.08 V at ff). The earlier
fit inputs at the points above give 4.59 to 5.12 MHz at typ, 2.64 to 3.09 MHz at ss and 6.42 to 7.02 MHz at ff, so
the miss at ss comes from the new operating point, and the refit raises it from 2.64 to 2.79 MHz.

The fitted values that moved, earlier fit inputs → this bench, from the runs above:

| parameter | typ | ss | ff |
|---|---|---|---|
| sampler_a_s (V/rad) | 0.1751 → 0.1764 | 0.1125 → 0.1224 | 0.2223 → 0.2071 |
| lockdet_a_s (V/rad) | 0.1806 → 0.1819 | 0.1169 → 0.1272 | 0.2242 → 0.2092 |
| lockdet_v_os (V) | 0.110 → 0.111 | 0.091 → 0.072 | 0.100 → 0.094 |
| lpf_c_p (pF) | 0.584 → 0.338 | 0.609 → 0.362 | 0.559 → 0.319 |
| lpf_c_2 (pF) | 5.26 → 5.51 | 5.78 → 6.07 | 4.75 → 4.95 |
| osc_k_i (MHz/V) | 155.3 → 155.9 | 152.9 → 149.2 | 127.2 → 182.0 |
| osc_k_vreg (MHz/V) | −167.7 → −167.9 | −162.0 → −158.2 | −124.3 → −202.5 |
| osc_vi_lock (V), osc_band_lock | 1.3240 → 1.3243, 3 | 1.1049 → 1.1045, 3 | 1.0791 on 2 → 1.6232 on 3 |

The smaller C_P moves the ripple pole up, so the margin rises some 2 degrees and the closed loop peaks less: at typ
the bandwidth at band 3's preset falls from 5.11 to 4.90 MHz with A_s 0.7 % higher. The supply-jitter estimate at
ff falls from 0.61 to 0.06 ps because K_I at band 3's 1.61 V nearly cancels K_VREG there.

## Scenarios

Each scenario is one run of `model/sv/tally_scenarios.sv` (`+scenario=NAME`) around the logic
of `rtl/`, and ends with its count of failed assertions.

| scenario | stimulus | assertions |
|---|---|---|
| cold | supply on at 0, CTRL enable with the trim field of the operating pump trim | LOCK within 20 us of power-up; LOCK held and the frequency within 20 ppm over 20 reference cycles 3 us later |
| relock | warm start locked, then VC and VI kicked 0.3 V (some 50 MHz) | LOCK falls; LOCK again within 20 us; held and within 20 ppm |
| refloss | warm start locked, then REF stopped for 500 ns | REF_LOST within 50 ns; LOCK, EN_SS and EN_FLL low; VI within 10 mV; LOCK again within 20 us; held and within 20 ppm |
| refloss_search | cold start, REF stopped for 500 ns 200 ns into SEARCH | as refloss, with nothing held (the preset drives VC and VI) |
| refloss_fll | cold start, REF stopped for 500 ns 200 ns into FLL | as refloss, with the charge of C_I and C2 held within 10 mV in place of VI (R_Z is open) |
| step | warm start locked, then a 30 degree reference phase step | no cycle slip; back within 1 degree in 2 us; FLAG low and LOCK high throughout |

The warm starts hold VC and VI at osc_vi_lock on osc_band_lock (band 3) until EN_SS rises, as the loop bench's
preset does. Every scenario also checks, at each rise of EN_SS, that the logic drives TRIM at the operating code.
All six pass at the three corners at pump trim 01 around the logic of this version.

## Comparison with the transistors

The loop bench's model_err_pct compares the model with a transistor run edge by edge. `bench/match.py` starts
the testbench `model/sv/tally_match.sv` from the run's own preset and runs it for as many reference edges as the
run has. The testbench holds the plant's oscillator, sampler and pump, and filter (model_vco, model_pump and
model_lpf) on the plant's time base in the warm-start state: EN_SS and BYP high, the helper off, the bank held. The
error at each edge is the tank's phase less 32 cycles an edge, from the zero on which the loop's feedback is
negative, and VP and VI are read 1 ns after each edge, as the loop bench reads them.

The preset is taken from the run:

| key | unit | meaning |
|---|---|---|
| error_deg | deg | the run's error at its first edge in SS mode, which the model's first edge takes |
| ferr_hz | Hz | the tank's frequency less 6.4 GHz with VP and VI at the preset |
| vp_v, vi_v | V | VP and VI at the start; VC starts at VI, since BYP shorts R_Z |

The oscillator is linearised at the preset: f = 6.4 GHz + ferr + K_I (VI − vi_v) + K_P (VP − vp_v), so the model
starts at the run's own free-running error and moves by the fitted gains. The held sample before the first edge is
the one that holds VP at vp_v. The run's edges must be numbered from 0, lie one reference period apart within 2 %,
alternate between the banks and begin with the preset's error; anything else, a missing parameter or a model run
that stops fails the comparison.

model_err_pct is 100 · rms(e_run − e_model) / |e_0| over the run's edges, with e_0 the preset's error.

The plant's values come from the model bench's own loop fits at the corner (`model.loop_fits`), run by
`match.fit_params` in a folder of its own at the preset deck's operating point: the varactors on VP and VI, the
gmpump sweeps (G_P and G_I at every trim), the lpf impedance deck (R_P and C_P), the filter's AC deck (C_I, C2, R_Z,
V_B) and the phase scan at the preset deck's swing (A_s). K_P and K_I are the loop bench's own band decks on the band
the loop runs.

The model's VP and VI are read as the loop bench reads the run's, so a slope of VP against the error can be fitted
to both in the same way. The ten-cycle run's VP slope is not A_s·G_P·R_P (failure note 125): in ten cycles the
filter's pole and the pump's turn-on kick set most of it.

Before the loop fits moved to the preset deck's operating point, the subset took 72 s of CPU at typ in a hand run,
with K_P and K_I handed in from the loop bench's band decks, nearly all of it the phase scan.

Against the ten-cycle runs of the current loop bench, run by hand at each corner (EN_SS raised by register writes,
so the kick of design review T1 is in the run) and started at their first edge after EN_SS, the model gave 76.6,
81.5 and 108.0 % at typ, ss and ff. At typ the run's error is pulled from 24.0 to −16 degrees by the kick, where the
model decays to 6 degrees. Those runs are not the comparison the row judges, which needs runs without the kick.
