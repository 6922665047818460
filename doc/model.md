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
| osc_k_i, osc_vi_lock, osc_band_lock | Hz/V, V, 1 | K_I at 6.4 GHz, its VI and band (linear loop model) |
| sampler_a_s | V/rad | A_s of the held sample |
| pump_g_p_T, pump_g_i_T | A/V | G_P and G_I at trim T = 0 to 3 |
| lpf_r_p, lpf_c_p, lpf_v_b | ohm, F, V | R_P, the ripple capacitance on VP with the varactor, the bias V_B |
| lpf_c_i, lpf_r_z, lpf_c_2, lpf_r_pre | F, ohm, F, ohm | C_I, R_Z, C2 and the preset switch |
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
- Lock detector: v_r = A_r sin(θ) on each REF edge against V_OS; a chain of five stages counts CMP's rising edges and
  FLAG rises at 16, until LD_RST.
- vimon: LO for VI < V_LO, HI for VI > V_HI, both low with EN low. refdet: REF_LOST once no REF edge has come for
  t_d. ldo: PG t_pg after the input rises.
