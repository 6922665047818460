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
It places the bands with `vco.place(shift_hz, skew)`, which is zero for both unless a scenario calls it.

## Parameters

| name | unit | block and meaning |
|---|---|---|
| ldo_vreg, ldo_pg_delay | V, s | VREG, and the time from the input's rise to PG |
| osc_points_B | 1 | number of points (2 to 8) of band B's f(VI), B = 0 to 7 |
| osc_vi_B_K, osc_f_B_K | V, Hz | point K of band B at VP = osc_vp0, VREG = osc_vreg0, in rising VI |
| osc_vp0, osc_vreg0 | V | the tables' VP and VREG |
| osc_k_p, osc_k_vreg | Hz/V | K_P and K_VREG |
| osc_k_i, osc_vi_lock, osc_band_lock | Hz/V, V, 1 | K_I at the loop bench's preset VI, the VI of 6.4 GHz in the tables, and the loop bench's band |
| sampler_a_s, sampler_memory | V/rad, 1 | A_s, the held sample's slope at the zero the loop locks on, and the share m of the last held sample carried into the next |
| pump_g_p_T, pump_g_i_T | A/V | G_P and G_I at trim T = 0 to 3 |
| pump_tau_p, pump_tau_i | s | the time constants over which the P and I outputs follow a new held sample |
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
  points and flat beyond them, plus the placement's shift (a bent band is described under Scenarios). The tank's
  phase integrates f.
- Sampler and pump: on each REF edge v_s = (1 − m) A_s sin(θ) + m v_s, with θ the tank's phase less the
  reference's and v_s on the right the last held sample; the holding bank drives the pump for the whole period
  (D = 1). The P and I mirror currents follow G_P v_s and G_I v_s with the time constants tau_P and tau_I, and EN_SS
  low steers them off the outputs. With every gain positive the loop locks at θ = π, where v_s falls through zero
  as the phase advances, as the transistors' loop does.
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
scenarios and the placed cold starts in Icarus. Nothing is read from an earlier run, no deck runs twice, and no
fit input is a typed value of a circuit quantity. The decks are those of the block benches where one fits, and the
model's own shorter decks where the block bench's deck is longer than the model needs. They run in this order,
because the later ones take the operating point of the earlier:

| parameters | deck | bench it comes from |
|---|---|---|
| osc bands | bands 0 and 7 at VI 0.63, 0.73, 1.77 and 1.87 V, each from its own operating point; the bands between from the bank's binary weighting | own, on vco's deck |
| osc_k_p, osc_vi_lock | the loop's band (band 3) at 6.4 GHz ± 0.05 V of VI, each with a 0.1 V step of VP; one more deck when 6.4 GHz lies outside | own, on vco's deck |
| osc_k_vreg | band 3 between those two VI, VREG (vco and its loads) 0.1 V higher, from its own operating point | own, on vco's deck |
| osc_k_i, and the tank's swing and the operating point for the decks below | the preset deck: band 3 at osc_vi_lock, fed by bgr and ldo as in the top; K_I is the slope of the band 3 decks at its preset VI | loop (`regulated_preset`) |
| the P and I varactors' capacitance | the vco alone at the preset's VREG, VP and VI, AC sources on VP and VI at 1 MHz | own, on vco's circuit |
| lockdet_a_s, lockdet_v_os, and the falling zero for the zero decks | one scan of the carrier's phase, π/10 an edge over a whole turn, at the preset deck's swing; sspd's and the replica's held nodes and CMP | own, on lockdet's circuit |
| sampler_a_s, sampler_memory | the zero decks: a pair at the scan's falling zero, each kicking one bank A sample and then stepping the phase, one forward and one back | own, on lockdet's circuit with gmpump on the held nodes |
| pump_tau_p, pump_tau_i | the settling deck: gmpump into lpf with the measured varactors, a held-sample step about the zero decks' held level | own |
| pump_g_p_T, pump_g_i_T | DC sweeps about the zero decks' held level | pump, at that level |
| fll_i_up, fll_i_dn, vimon_lo, vimon_hi | DC sweeps | pump |
| pfd_t_reset | the PFD transient, stopped 2 ns after the second REF edge and read from 3.5 ns | pump, shortened |
| lpf_r_p, lpf_c_p | impedance at IP with the measured P varactor on VP | pump, with that load |
| lpf_c_i, lpf_c_2, lpf_r_z, lpf_v_b, lpf_r_pre | AC sources on VC and VI at 100 kHz with the measured varactors on VP and VI, DC with PRE on and off | own |
| ldo_vreg, ldo_pg_delay | DC at 17 mA; start-up from a 1 us VDDH ramp | ldo; the start on ldostart's plain deck |
| refdet_delay | the loss deck's circuit, REF stopped low, without the disturbance | own, on lockdet's |

The scan's carrier is lockdet's, scaled so that its differential swing is the preset deck's. At typ, ss and ff that
deck measures 1.017, 0.882 and 1.147 V pp, as the lockdet sweep's own preset deck records it. The
varactor deck gives 54 to 60 fF on VP and 225 to 321 fF on VI at the three corners (VP's 20 fF of wire is the lpf's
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

One deck scans the carrier's phase at π/10 an edge (a 10 MHz offset from 6.4 GHz) over a whole turn and one more edge
pair, so that it holds both zeros of the held sample and a pass of the replica's sample rising through V_OS at every
corner and temperature. Its operating point is the loss decks' 300 ns transient on 0.25 ns steps, and it may leave
refbuf's flop either way: the zero decks take the tracking bank's level there, whichever bank tracks. The fit of
each bank's held sample as a sin ψ + b cos ψ + c runs from the second cycle on. The replica's A_s is the slope of the
two banks' mean fit at its zero. V_OS is taken midway between the highest rising sample with CMP low and the lowest
with CMP high. CMP is read one reference period and 4 ns after each edge, because lockdet passes a sample's
decision to CMP as the next sample is taken. The comparator trips some 30 mV higher on a rising sample than on a
falling one at typ, and FLAG counts CMP's rising edges, so only rising samples count (failure note 83). The scan
runs twelve steps a carrier cycle. At ss sixteen took 117 s in place of 83 s and gave the same replica A_s and V_OS
to 0.1 %.

For sspd the scan gives only the phase of the falling zero, from the same fit, and its fitted slope is printed for
comparison. The zero decks check that estimate.

At π/10 an edge the rising samples near the threshold lie 30 to 50 mV apart, so one run brackets V_OS to about
±25 mV (0.084 to 0.136 V at typ). The three scans run at typ bracket it at 0.085 to 0.099 V (π/16), 0.041 to
0.097 V (π/12) and 0.084 to 0.136 V (π/10). The cold start locked at 15.52 µs at typ with V_OS at 0.055, 0.069,
0.092 and 0.110 V, so the scenarios do not need it closer.

### Sampler at the lock zero, memory and pump settling

The loop locks where the held sample falls through zero as the tank's phase advances. K_P, G_P and R_P are
positive, and vcobuf's followers and sspd's gates do not invert. The loop bench's ten-cycle runs agree: VP falls
with the error at every corner in the clean-clone CI run (ten_correction_sign +1), and at ss on f43f63d the held
sample falls by 0.190 V/rad of error. The sampler's gain there, and what it carries from one sample to the next,
come from a pair of short decks at the corner.

The zero decks are the scan's circuit (vcobuf from the tank source at the preset deck's swing, sspd and lockdet,
refbuf from REF's 50 ohm source) with gmpump on the held nodes in place of the scan's 5 fF, its outputs held at
1.25 V. The carrier sits at the scan's falling zero. In one deck the third sample, bank A's, is kicked by 0.2 rad
over lockdet's 1 ns ramps, so that the kick is still there when bank B starts to track, and from the fifth sample on
the phase is held 0.2 rad ahead. The other deck does the same backwards. Both start from the same operating point
and drift alike after it, so half their difference at each edge is the response alone:
- m is the next sample's difference (bank B's) over the kicked sample's.
- A_s is the mean difference on the last two edges, 30 ns after the step, over 0.2 rad. Its sign must be negative,
  or the decks sit on the zero the loop does not lock on.
- The decks' mean there, over that slope, is how far the scan's zero lies from the decks' own (within 0.1 rad at
  every corner), and more than 0.3 rad fails the bench.

Both decks find their operating point by Newton's method, as the top's decks do, so that bgr, whose IB4 feeds
gmpump, starts at its own. Bank B holds through that operating point, and only off switches touch its nodes, so
they are held there (.ic) at bank A's tracking level from the scan deck's operating point, where leakage alone
would take them near 1 V (failure note 221). The decks take 24 steps a carrier cycle, at which a step 5 % shorter
moves A_s by 0.02 % (failure note 222).

The held sample does not follow the phase in one step. Within an edge it moves by 0.90 of its final change at ss
and by 0.97 and 0.99 at typ and ff, and the rest creeps in over some 30 ns. That is the time constant of sspd's held
common mode (C3 and the coupling caps against R3 and R4, about 29 ns), which we take to be the cause; it was not run
down further. At ss the slope reads 0.124 V/rad 10 ns after the step, 0.131 V/rad after 30 ns, and 0.133 V/rad
after 40 ns in a pair of 13 edges run by hand, whose last three readings put the end of the creep near 0.138 V/rad.
Extrapolated in the same way from the bench's decks, the creep left after 30 ns is some 2, 4.5 and 1 % at typ, ss
and ff. At the loop's crossover the sampler's gain lies near the end of the creep, so the model's A_s is low by
about those shares.

The slope is the same at both zeros at a steady phase, since the banks are differential and a half turn of the
carrier only swaps their two sides. A pair like the zero decks, run by hand at the rising zero, reads 0.1885 and
0.1302 V/rad 30 ns after the step at typ and ss, against the bench's 0.1894 and 0.1306 at the falling zero, and
0.187 and 0.123 V/rad from the kick, against 0.188 and 0.124. Its share there is −0.099 and −0.098. The scan's sine
fit is lower (0.121 V/rad at ss) because the scan moves the phase by 0.31 rad an edge, faster than the creep. The
held samples of the loop bench's ten-cycle run give a higher slope (0.155 to 0.19 V/rad at ss), because they also
drift after the run's operating point: both decks' banks rise by 5 to 10 mV over their first 40 ns at every corner,
in the direction in which the held sample moves as the loop pulls in (failure note 172).

The form v_s = (1 − m) A_s sin θ + m v_s that the model carries has a steady gain of A_s and a first response of
(1 − m) A_s, some 1.1 A_s. The transistors' first response is 0.90 to 0.99 of the final gain instead, so the
model's sampler responds some 10 to 20 % too strongly above a few tens of MHz, well above the crossover.

The settling deck is gmpump into lpf with the varactors that the varactor deck measured on VP and VI, BYP on and VC
and VI at the preset VI, clocked by refbuf from REF's 50 ohm source (its toggle flop preset so that bank A samples on
even edges). Both banks hold zero, and from the fifth edge on each bank holds 50 mV, stepped in halfway through its
own tracking phase. The mean delay of a step response, the integral of 1 − response / settled, is the sum of the
time constants along it and sets the phase the path loses near the crossover. pump_tau_i is the mean delay of the I
output's current, read on a 0 V probe in series with II, and pump_tau_p is VP's mean delay less R_P C_P. The
settled value and the tail beyond the deck's seven holds come from the means of the last three holds. The settled
currents give G_P and G_I within 0.5 % of the DC deck's.

Both gmpump decks see the pump's bias as the top gives it. IB is bgr's IB4 on transistors, from the corner's VDDH,
with bgr's other outputs into 18 kohm. VREG is the preset deck's, and the held inputs sit at the held common mode of
the zero decks, the mean of each bank's last two samples in both decks. gmpump's lv input pair is not flat over the
held level, so a fit at a set level would miss the loss of G_P where the sampler holds lower (failure note 186).

### Loop model

The loop is sampled at the reference edges, T = 5 ns, and `model/linear_loop.py` evaluates its z-domain form
exactly. Over a hold the held sample v_n is constant and the pump, the filter and the oscillator are linear in it,
so the states x = (i_P, VP, i_I, VC, θ) obey x(t_n + T) = e^(A T) x(t_n) + ∫₀ᵀ e^(A r) dr B v_n with

- di_P/dt = (G_P v − i_P) / tau_P and di_I/dt = (G_I v − i_I) / tau_I (or i = G v when tau is zero),
- C_P dVP/dt = i_P − (VP − V_B) / R_P and (C_I + C2) dVC/dt = i_I, BYP pooling C_I and C2,
- dθ/dt = 2π (K_P VP + K_I VC).

Both exponentials come from one of the augmented matrix. With G(z) = C (zI − e^(AT))⁻¹ ∫ e^(Ar) dr B the tank's
phase at the next edge per held volt, the open loop is L(z) = A_s (1 − m) / (1 − m z⁻¹) G(z), evaluated on
z = e^(j 2π f T) up to f_ref / 2, and H = L / (1 + L). Without memory and settling it gives the same figures as the
continuous form A_s H_0(s) [G_P R_P K_P / (1 + s R_P C_P) + G_I K_I / (s (C_I + C2))] 2π / s, with
H_0 = (1 − e^(−sT)) / (sT), to 0.1 % at typ. The continuous form, with the memory and the two time constants added,
stays for the supply-jitter estimate. The loop is closed at the operating pump trim (code 01, TRIM in
`model/linear_loop.py`). The scenarios take the code as `+trim` and write CTRL's trim field, `field_for(TRIM)` = 0,
as `+trim_field`.

The same exact solution steps the loop edge by edge from a transistor run's preset (`trajectory`), with A_s sin θ
in place of A_s θ. From the same presets it and the plant of `model/sv/` on its 0.25 ns steps agree to 0.3 % of the
preset's error, with and without the memory and the settling (tests/test_match.py).

The bench closes the loop at several operating points that differ only in K_I:
- band 3 at its preset VI, with osc_k_i;
- every band whose table holds 6.4 GHz between the window's ends, the bands the search, FLL and CENTRE can leave
  the loop on, at each end, with the slope of the table's end segment (0.63 to 0.73 V and 1.77 to 1.87 V).

Each point's bandwidth, phase margin, f_c and f_z is printed on stderr. `bw_mhz` is the −3 dB point of
H = L / (1 + L) at the point whose bandwidth lies nearest a limit of the bandwidth row (read from the limits file,
as a ratio) and `pm_deg` the least margin where |L| = 1. `bw_lo_mhz` and `bw_hi_mhz` are the least and the greatest
bandwidth over the points, which the project's rows bw_margin_lo and bw_margin_hi hold within 3.3 to 7.2 MHz, and
pm_margin holds `pm_deg` at 55 degrees. `fc_mhz` and `fz_mhz` are those of band 3 at its preset. The bench also
prints the factor on G_P and G_I together (the pump's output ratios or its trim) over which every point would keep
those three rows at this corner, found on a grid of 0.02 from ×0.5 to ×1.6 and refined to 0.001.

The supply-jitter estimate takes the ldo's PSRR deck at the corner (VREG loaded by 17 mA and 20 pF, not by the real
blocks), 25 mV peak on VDDH, the pushing K_VREG + K_I + K_P (V_B/VREG + s R_P C_P) / (1 + s R_P C_P), and |1 − H|. It is an
estimate from the model and not the ripple bench's figure.

| figure | unit | meaning |
|---|---|---|
| bw_mhz, pm_deg | MHz, deg | closed-loop −3 dB bandwidth and phase margin, the worst of the operating points |
| bw_lo_mhz, bw_hi_mhz | MHz | the least and the greatest bandwidth over the operating points |
| fc_mhz, fz_mhz | MHz | crossover of L and the zero G_I K_I / (2π G_P R_P K_P (C_I + C2)), band 3 at its preset |
| a_s_v_per_rad, gp_rp, k_p_mhz_per_v, k_i_mhz_per_v, loop_gain_mhz_per_rad | V/rad, 1, MHz/V, MHz/V, MHz/rad | A_s, G_P R_P, K_P, K_I on band 3 at its preset, and A_s G_P R_P K_P |
| memory_share, pump_tau_p_ns, pump_tau_i_ns | 1, ns, ns | m, tau_P and tau_I |
| gain_scale_lo, gain_scale_hi | 1 | the factor on G_P and G_I that keeps the margin rows at every point; not printed when none does |
| lock_time_us | us | the longest power-up to LOCK over the placed cold starts; not printed when one of them does not lock |
| lock_time_design_us | us | power-up to LOCK of the placed cold start at the fitted bands (skew 0, placement 0) |
| lock_worst_skew, lock_worst_placement | 1, band steps | the placement of lock_time_us, or the first that did not lock |
| lock_centre_placements, lock_placements_failed | 1 | placed cold starts that took a CENTRE step, and those that did not lock |
| lock_off_mhz | MHz | the most that the tank was off 6.4 GHz with LOCK high, over the placed cold starts |
| cold_failures, relock_failures, refloss_failures, refloss_search_failures, refloss_fll_failures, step_failures | 1 | failed assertions of each scenario |
| assert_failures | 1 | their sum |
| step_peak_deg, step_settle_us | deg, us | largest sampled error after a 30 degree step, and the time to stay within 1 degree |
| sij_est_1m_pp_ps, sij_est_10m_pp_ps, sij_est_50m_pp_ps, sij_est_pp_ps | ps | supply-induced jitter estimate at each tone and the worst |

## Results

The model bench at pump trim 01 in the clean-clone CI on 8885850 (schematic block decks, every deck's biases from
bgr, the samplers on n switches at VDD/4, the vco's tail on a CML unit of bgr, gmpump's hv pair and R_D of rppd;
failure notes 219 to 222, 245 and 246), figures from the model:

| figure | typ | ss | ff | limit |
|---|---|---|---|---|
| bw_mhz (nearest a limit) | 5.76 | 3.95 | 6.32 | 3 to 8 |
| bw_lo_mhz, bw_hi_mhz | 5.16, 5.76 | 3.95, 4.36 | 5.82, 6.32 | 3.3 and 7.2 (own rows) |
| pm_deg (least) | 70.0 | 73.3 | 68.2 | >= 50, and 55 (own row) |
| fc_mhz, fz_mhz (band 3 at its preset) | 4.09, 0.726 | 3.25, 0.435 | 4.41, 0.940 | |
| A_s (V/rad), G_P R_P, K_P (MHz/V) | 0.2065, 0.491, 39.40 | 0.1686, 0.497, 38.19 | 0.2318, 0.470, 39.23 | |
| K_I (MHz/V, band 3 at its preset) | 165.4 | 118.4 | 171.9 | |
| A_s G_P R_P K_P (MHz/rad) | 3.991 | 3.202 | 4.273 | |
| memory_share | −0.056 | −0.061 | −0.045 | |
| pump_tau_p_ns, pump_tau_i_ns | 2.11, 1.89 | 2.47, 2.18 | 1.87, 1.63 | |
| gain_scale_lo, gain_scale_hi | 0.671, 1.218 | 0.856, 1.536 | 0.579, 1.128 | |
| sij_est_pp_ps (estimate) | 0.22 | 0.16 | 0.05 | 2 at ss, for the ripple bench |
| assert_failures | 0 | 0 | 0 | 0 |
| lock_time_us: the worst of 24 placements, the design placement | 20.45, 12.98 | 21.34, 14.40 | 17.99, 12.61 | <= 20 (stretch 10) |
| step_settle_us | 0.43 | 0.59 | 0.36 | |
| CPU (s), cpu_s.txt | 344 | 354 | 382 | 300 |

The same run at each corner's process and supplies at both ends of the temperature range (rows bandwidth_temp,
phase_margin_temp and the three margin rows with `_temp`):

| crossing | A_s (V/rad) | G_P R_P | K_P (MHz/V) | A_s G_P R_P K_P (MHz/rad) | bw_lo_mhz to bw_hi_mhz | pm_deg | gain-scale window |
|---|---|---|---|---|---|---|---|
| typ, -40 C | 0.2038 | 0.476 | 39.19 | 3.802 | 4.77 to 5.43 | 70.4 | 0.722 to 1.289 |
| typ, 125 C | 0.2005 | 0.492 | 38.84 | 3.832 | 5.12 to 5.55 | 69.8 | 0.668 to 1.259 |
| ss, -40 C | 0.1779 | 0.481 | 35.94 | 3.074 | 3.63 to 4.38 | 70.0 | 0.922 to 1.574 |
| ff, 125 C | 0.2364 | 0.486 | 35.05 | 4.024 | 5.33 to 6.03 | 67.4 | 0.642 to 1.178 |

(ss at 125 C and ff at -40 C are the ss and ff corners.) The loop gain spreads 1.39 times over the seven crossings,
where on the transmission-gate samplers, the PTAT tail and gmpump's rhigh R_D it spread 4.25 times (failure note
246), and a common factor of 0.922 to 1.128 on both pump gains keeps every point within the margin rows. At -40 and
125 C every placed cold start locks and no scenario fails (rows lock_time_temp and model_scenarios_temp), the worst
placement in 20.5 / 18.7, 22.1 / 21.3 and 18.0 / 16.5 us at typ, ss and ff (clean-clone CI on 8885850), with
the regulator's reference filter shorted while PG is low and the LDO state's time-out at 10 us (failure note 252). Every
other row above is met at every corner but lock_time at typ and ss. The rest of this section is the earlier record, from `signoff sim` at typ, ss and ff on commit
fa78b90 with gmpump's R_D of rppd and the band decks on an ideal tail source, where the same figures read bw_lo_mhz
5.05 / 3.13 / 6.57, bw_hi_mhz 5.63 / 3.53 / 7.13 and pm_deg 70.8 / 73.2 / 69.2, and the lock time of the fitted bands
alone 17.3 / 18.3 / 16.2 us.

On fa78b90 the bandwidth, phase margin, bw_margin_hi and pm_margin rows were met at every corner. bw_margin_lo was
missed at ss, where band 4 at the top of vimon's window read 3.13 MHz, and a factor of 1.049 on the pump's gains would be needed
there while ff allows 1.008 at most. On dd3e018, with the gmpump decks at 50 uA, 2.5 V and a 0.6 V held level, the
same points read 5.13 to 5.71, 3.29 to 3.69 and 6.74 to 7.31 MHz (failure note 186). Each operating point, K_I in
MHz/V, bandwidth in MHz and phase margin in degrees, from the fa78b90 runs:

| corner | point | K_I | bw | pm | f_z (MHz) |
|---|---|---|---|---|---|
| typ | band 3 at its preset VI | 164.6 | 5.63 | 70.8 | 0.724 |
| typ | band 3, VI 0.63 to 0.73 V | 117.2 | 5.39 | 73.7 | 0.515 |
| typ | band 3, VI 1.77 to 1.87 V | 52.7 | 5.05 | 77.7 | 0.232 |
| ss | band 3 at its preset VI | 128.0 | 3.53 | 73.2 | 0.477 |
| ss | band 3, VI 0.63 to 0.73 V | 120.6 | 3.50 | 73.8 | 0.449 |
| ss | band 3, VI 1.77 to 1.87 V | 38.4 | 3.15 | 80.2 | 0.143 |
| ss | band 4, VI 0.63 to 0.73 V | 114.8 | 3.48 | 74.2 | 0.427 |
| ss | band 4, VI 1.77 to 1.87 V | 33.3 | 3.13 | 80.7 | 0.124 |
| ff | band 3 at its preset VI | 178.2 | 7.13 | 69.2 | 0.937 |
| ff | band 2, VI 0.63 to 0.73 V | 92.3 | 6.60 | 74.2 | 0.485 |
| ff | band 2, VI 1.77 to 1.87 V | 100.2 | 6.65 | 73.8 | 0.527 |
| ff | band 3, VI 0.63 to 0.73 V | 87.4 | 6.57 | 74.5 | 0.459 |
| ff | band 3, VI 1.77 to 1.87 V | 94.2 | 6.61 | 74.1 | 0.495 |

The same bench on f43f63d, with A_s from the scan's sine fit and m from one kicked deck at the rising zero, read as
follows (`signoff sim`, the same netlists):

| figure | typ | ss | ff |
|---|---|---|---|
| A_s (V/rad), memory_share | 0.1727, −0.116 | 0.1207, −0.121 | 0.2017, −0.109 |
| bw_lo_mhz, bw_hi_mhz | 5.16, 5.74 | 3.19, 3.59 | 6.66, 7.22 |
| pm_deg | 71.2 | 73.4 | 69.8 |
| A_s G_P R_P K_P (MHz/rad) | 4.073 | 2.672 | 4.982 |
| gain_scale_lo, gain_scale_hi | 0.666, 1.228 | 1.033, 1.6 | 0.511, 0.997 |
| CPU (s) | 310 | 373 | 334 |

A_s at the lock zero is ×1.097, ×1.083 and ×1.131 of the scan's fit. The zero decks take 136 to 163 s of CPU where
the kicked deck took 56 to 63 s, and the scan at twelve steps a cycle gives back 12 to 51 s of its 91 to 117 s, so
the bench takes some 50 to 90 s more a corner.

Before the memory and the settling, the bench's continuous loop gave 5.61 / 3.22 / 7.11 MHz and 73.2 / 73.4 /
70.9 degrees (clean-clone CI on 719e92a). With both fitted on the netlists of 9eec48c, gmpump's mirror units still
2/2 um, the pump lagged 4.3 to 5.8 ns and the points read 5.87 to 6.41, 3.58 to 4.06 and 7.61 to 8.20 MHz, with
66.7, 68.1 and 63.9 degrees (failure note 164). On band 3 at its preset, the memory alone lowers the bandwidth by
1 to 2 % and raises the margin by 0.5 to 0.9 degrees, and the pump's lag of 1.3 to 2.0 ns raises the bandwidth by
4 to 5.5 % and takes 2.0 to 2.4 degrees.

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
| placement | cold start with the bands placed by `+band_shift_hz` and `+band_skew` | LOCK within 40 us; held and within 20 ppm 3 us later, and LOCK never falling once high |

The warm starts hold VC and VI at osc_vi_lock on osc_band_lock (band 3) until EN_SS rises, as the loop bench's
preset does. Every scenario also checks, at each rise of EN_SS, that the logic drives TRIM at the operating code.
All six pass at the three corners at pump trim 01 around the logic of this version.

### Lock time over band placements

A process can put 6.4 GHz anywhere in the band grid, so lock_time is judged on the worst of 24 cold starts at the
corner rather than on the fitted bands alone. The scenario `placement` is the cold start with every band moved by
`+band_shift_hz` and bent by `+band_skew` (model_vco's `place`). It waits up to 40 us for LOCK, stops early in
FAIL, and then checks that LOCK stays high and the frequency within 20 ppm 3 us later. Its log echoes the placement
it ran, the number of CENTRE steps (entries into PRESET) and the most that the tank was off 6.4 GHz at a logic
clock edge with LOCK high, and the bench fails when the echo differs from what it asked for.

- Placement p moves 6.4 GHz p band steps up the grid, so every band is moved by −p times the band step. The step is
  the mean distance from band 3 to its two neighbours at osc_vi_lock.
- At skews 0 and 1, p runs over −0.5, −0.4, −0.2, 0, 0.2, 0.4 and 0.5. At skew 2 it runs over every tenth from
  −0.5 to 0.4, one whole band step, because there the lock time jumps by some 5 us where CENTRE steps the code, and
  a fifth of a step missed the worst placement at ff (failure note 206).
- Skew 0 keeps the fitted tables. Skew k bends each band between its table's ends V_0 and V_1 (0.63 and 1.87 V) as
  f_0 + (f_1 − f_0)(x − sin(2πx)/2π), with x = ((VI − V_0)/(V_1 − V_0))^k, and holds it flat beyond them. This is
  the logic bench's bent shape, but each band keeps the corner's own end frequencies and so its span of 1.4 to 2
  steps. The logic bench bends bands of exactly 1.2 steps of 100 MHz, the narrowest that the oscillator rows allow.
- At skew 2 a band's mid-window frequency sits 0.09 of its span above its bottom, so where 6.4 GHz lies just under
  the bottom of the band that the search finds nearest, FLL rails and CENTRE steps the code. lock_centre_cases keeps
  at least one such placement in the sweep.

The placed runs go side by side, TALLY_WORKERS at a time, with the six scenarios. Their checks do not add to
assert_failures. A placement that does not lock, or fails its hold, leaves lock_time_us out, so the lock_time rows
fail, and lock_worst_placement names it.

The model bench on 6fd0971 (`signoff sim` at each corner, schematic block decks, figures from the model) read:

| figure | typ | ss | ff |
|---|---|---|---|
| band step at 6.4 GHz (MHz) | 100.96 | 112.57 | 89.05 |
| lock_time_design_us | 17.26 | 18.31 | 16.16 |
| worst on the fitted bands, at skew 1 (us) | 17.50, 16.69 | 18.31, 17.96 | 16.82, 15.90 |
| lock_time_us, at skew 2 and placement | 21.85 at +0.1 | 23.63 at +0.4 | 19.79 at +0.3 |
| lock_centre_placements, their lock times (us) | 4: 20.30 to 21.85 | 4: 22.25 to 23.63 | 3: 19.48 to 19.79 |
| lock_placements_failed | 0 | 0 | 0 |
| lock_off_mhz | 0.003 | 9.98 (fitted bands, +0.2) | 0.041 |
| scenarios' CPU (s), six scenarios alone before | 109, 20 | 87, 23 | 105, 13 |

Every placement locked and held within 20 ppm 3 us later, and no placement ended in FAIL. Each placement that needs
a CENTRE step is over 20 us at typ and ss (failure note 205). At ss two placements raised LOCK with the tank far off
6.4 GHz, 9.98 MHz on the fitted bands at +0.2 and 7.00 MHz at skew 2 and −0.4, and were within 20 ppm 3 us later.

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
| vb_v, vreg_v | V | lpf's VB node and VREG at the run's operating point, where the pump is off |

The oscillator is linearised at the preset: f = 6.4 GHz + ferr + K_I (VI − vi_v) + K_P (VP − vp_v), so the model
starts at the run's own free-running error and moves by the fitted gains. V_B and VREG are the run's own, since the
lpf deck's V_B is that of a 2.5 V supply and 11 mV of V_B is 6 degrees of sampled error (failure note 167). The held
sample before the first edge is the one that holds VP at vp_v, and the pump's mirrors have settled on it. The run's edges must be numbered from 0, lie one reference period apart within 2 %,
alternate between the banks and begin with the preset's error; anything else, a missing parameter or a model run
that stops fails the comparison.

model_err_pct is 100 · rms(e_run − e_model) / |e_0| over the run's edges, with e_0 the preset's error. Beside it
the bench prints the final offset, the mean of e_model − e_run over the run's last five edges.

The plant's values come from the model bench's own loop fits at the corner (`fits.loop_fits`), run by
`match.fit_params` in a folder of its own at the preset deck's operating point: the varactors on VP and VI, the
gmpump sweeps (G_P and G_I at every trim), the lpf impedance deck (R_P and C_P), the filter's AC deck (C_I, C2, R_Z),
the phase scan at the preset deck's swing (the replica and the falling zero), the zero decks (A_s and m) and the
settling deck. K_P and K_I are the loop
bench's own band decks on the band the loop runs.

### The transistors' own loop gains

The sampled errors of a transistor loop identify the gains that it has: the whole transistor deck's 41 at typ, and
the settling run's 81 at ss and ff, where the whole deck is not run. `match.fit_scales` runs the
sampled loop's exact solution (`linear_loop.trajectory`, the same plant as the Icarus testbench to 0.3 % of the
preset) from the run's preset with G_P and G_I each multiplied by a factor, and finds the two factors that leave the
least squared difference to the run's errors (Levenberg-Marquardt from 1, 2 parameters). It fails when the fit does
not converge, leaves ×0.1 to ×10, or the run cannot tell the two paths apart. `settle_bw_mhz` is the sampled loop's
bandwidth with the fitted gains on band 3 at its preset, which the project's row settle_bw holds within 3 to 8 MHz.

The ten-cycle checks' VP and VI ratios (the ten-cycle run's at ss and ff, the whole deck's first ten cycles at typ)
are read the same way on the model's sampled loop from the run's preset,
with the pump's settling and without, which separates what the settling explains from what the DC fits leave
(`ten_model_vp_ratio`, `ten_model_vi_ratio`; failure note 166).

The loop bench at ss on f43f63d (`signoff sim`, schematic; typ and ff were not run with this version), with the
model's A_s of 0.1207 V/rad and m of −0.121 from the scan's sine fit and the single kicked deck at the rising zero.
The second column of each run reruns only the comparison and the factor fit on the same transistor runs, with the
zero decks' 0.1306 V/rad and −0.100 from the model bench at ss on afe0944:

| figure | ten-cycle run | the same, A_s at the lock zero | settling run | the same, A_s at the lock zero |
|---|---|---|---|---|
| model_err_pct | 16.4 % | 13.8 % | 6.0 % | 5.8 % |
| final offset, model less run | +6.69 deg | +5.61 deg | −3.88 deg | −3.46 deg |
| VP and VI ratios, run | 0.808, 0.795 | | | |
| VP and VI ratios, the model's loop from the run's preset | 0.919, 1.014 | | | |
| G_P and G_I factors, rms left | | | × 1.128, × 0.319, 1.38 deg | × 1.042, × 0.293, 1.37 deg |
| settle_bw_mhz | | | 3.73 MHz | 3.74 MHz |

With A_s at the lock zero the settling run's P path lies within 4.2 % of the fits. What is left of the ten-cycle
run's difference is mostly its final offset, which the samplers' drift after the run's operating point explains in
part (failure note 172), and the I path (failure note 166).

The model's VP and VI are read as the loop bench reads the run's, so a slope of VP against the error can be fitted
to both in the same way. The ten-cycle run's VP slope is not A_s·G_P·R_P (failure note 125): in ten cycles the
filter's pole and the pump's turn-on kick set most of it.

Before the loop fits moved to the preset deck's operating point, the subset took 72 s of CPU at typ in a hand run,
with K_P and K_I handed in from the loop bench's band decks, nearly all of it the phase scan.

Against the ten-cycle runs of the current loop bench, run by hand at each corner (EN_SS raised by register writes,
so the kick of design review T1 is in the run) and started at their first edge after EN_SS, the model gave 76.6,
81.5 and 108.0 % at typ, ss and ff. At typ the run's error is pulled from 24.0 to −16 degrees by the kick, where the
model decays to 6 degrees. Those runs are not the comparison the row judges, which needs runs without the kick.
