# tally-lock

tally-lock is a 6.4 GHz sub-sampling PLL for IHP SG13G2 with its own 2.5 V regulator. It locks an npn13G2 LC
oscillator to the 32nd harmonic of a 200 MHz reference and gives 3.2 GHz I and Q clocks to the two differential
clock spines (150 fF per line) of a wide stacked-memory PHY. The phase detector is a pair of transmission-gate
track-and-hold banks that sample the tank on alternate reference edges, and a non-pulsed transconductance pump
is always driven by the bank that holds. A frequency helper (÷32 chain, reset 132 / 154 / 108 ps, small 26.0 / 27.9 / 25.4 ps, off 0 / 0 / 0 and a small pump) brings the loop into
range after a bank search, and a replica of both sampling banks detects loss of lock. The circuits are hand-written
ngspice netlists on the kit's devices, and the logic is SystemVerilog.

```
 REF 200 MHz ──[refbuf]──┬─ CKS0/CKS1 (REF/2, ping-pong) ──► sspd banks A/B, lockdet replica
 (50 ohm)                ├─ CKR (Schmitt trigger) ──► pfd, refdet ──► REF_LOST
                         └─ CKS0 = logic clock (100 MHz)
 VDDH 3.3 V ─[bgr]─[ldo]── VREG 2.5 V ──► vco, vcobuf, div2q, div2h, spinebuf, pump outputs, lpf, vimon

 tank ─[vcobuf]─► sspd ─► gmpump ─ IP ─► VP (R_P)  ─► P varactor
                                 └ II ─► VC (C_I) ─R_Z/BYP─ VI ─► I varactor ◄─ fllpump ◄─ pfd ◄─ ÷32
 tank ─[div2q]─ I, Q 3.2 GHz ─[spinebuf ×2]─► CKI_P/N, CKQ_P/N
          └─ tap ─[div2h]─[div2h]─[cml2cmos]─[tspcdiv4]─ 200 MHz ─► pfd
                                                       └─[tspc2]─ CNT_CLK 100 MHz ─► logic
 vimon (VI window) ─► logic;  logic: warm start, enables, lock status, REF_LOST, registers
```

## Results

Every figure is from the schematic netlists (no block is drawn yet), printed by `signoff run
signoff/tally-lock.toml` in the clean-clone run of `.ci/run` on commit 6a8831e (19 December 2026), whose
circuits and benches are those of this README. "typ / ss / ff" gives the value at each corner; a row judged at one corner
names it. The specification's rows come first, then the project's own.

| row | limit | figure | run | state |
|---|---|---|---|---|
| osc_fmin | <= 6.24 GHz | 5.947 / 5.939 / 5.946 GHz | vco bench, schematic | met |
| osc_fmax | >= 6.56 GHz | 6.814 / 6.884 / 6.725 GHz | vco bench, schematic | met |
| osc_overlap | >= 20 % of a step | 72.0 / 46.1 / 105.0 % | vco bench, schematic, between vimon's worst-case thresholds | met |
| jitter, jitter_stretch | <= 1.5 ps (stretch 1.0) | not measured | budget (model) | pending: not built |
| supply_jitter | <= 2 ps pp at ss | not measured | ripple bench | pending: not built |
| ref_spur | <= -40 dBc | not measured | spur bench | pending: not built |
| bandwidth | 3 to 8 MHz | not measured | model | pending: not built |
| phase_margin | >= 50 deg | not measured | model | pending: not built |
| lock_time, lock_time_stretch | <= 20 us (stretch 10) | not measured | model | pending: not built |
| model_scenarios | 0 failures | not measured | model | pending: not built |
| quad_spacing, duty_i, duty_q | ±3 deg, 48 to 52 %, 30 samples | not measured | quad bench | pending: not built (the tap bench below gives the nominal spacing) |
| power | <= 60 mW at typ | 45.1 mW | loop bench, whole schematic loop, typ | met |
| loop_lock_typ | 1 at typ | 1 | loop bench, typ | met |
| loop_lock | 1 at every corner | 1 at typ | loop bench, typ; the ss and ff runs are not built | pending at ss and ff |
| loop_freq | <= 20 ppm | 10.6 ppm at typ | loop bench, typ | met at typ; pending at ss and ff |
| loop_slips | 0 | 0 at typ | loop bench, typ | met at typ; pending at ss and ff |
| model_match | <= 20 % | not measured | model against the loop | pending: the model is not built |
| logic_bench | 0 failures | not measured | logic bench around the model | pending: not built |
| logic_reset | 0 unknown | 0 (testbench: 45 checks passed, 0 failed) | logic bench (Icarus testbench) | met |
| flow_setup, flow_hold, flow_route | >= 0 ns, >= 0 ns, 0 | not measured | OpenROAD flow | pending: not built |
| loop_init_ferr | ±1 MHz at typ | +0.35 MHz | loop bench, typ, before EN_SS | met |
| osc_span | >= 1.2 steps a band | 1.68 / 1.42 / 2.01 | vco bench, schematic | met |
| bgr_vbg | 1.176 to 1.224 V | 1.198 / 1.209 / 1.192 V | ldo bench | met |
| ldo_vreg, ldo_vreg_min, ldo_vreg_max | 2.45 to 2.55 V at 0, 17, 20 mA | 2.497 / 2.518 / 2.485 V at 17 mA | ldo bench | met |
| ldo_sat_margin | >= 0.1 V at the ss trough | 0.247 V | ldo bench, ss | met |
| ldo_psrr_1m, ldo_psrr_10m, ldo_psrr_50m | >= 40, 26, 20 dB at ss | 15.1, 10.4, 21.4 dB | ldo bench, ss | 50 MHz met; 1 and 10 MHz missed after two recorded attempts (pending) |
| ldo_pm | >= 55 deg | 66.9 / 68.2 / 66.2 deg | ldo bench | met |
| ldo_iq | <= 0.3 mA | 0.241 / 0.224 / 0.291 mA | ldo bench | met |
| lockdet_quiet | 0 CMP toggles in lock | 2 / 17 / 0 | lockdet bench | missed at typ and ss (pending, failure note 71) |
| lockdet_beat10, lockdet_beat20 | FLAG within a window | 1 at every corner | lockdet bench | met |
| refdet_detect, refdet_detect_high | 10 to 50 ns | low 23.77 / 27.75 / 17.98 ns; high 23.79 / 27.77 / 17.99 ns | lockdet bench, REF stopped low and high, with disturbance | met |
| refdet_parked, refdet_quiet | 0 CKR edges after loss, 0 false flags | 0 and 0 at every corner | lockdet bench | met |
| gmpump_leak, fllpump_leak | <= 1 nA | 0.175, 0.218 nA at ss (the worst corner; under 0.001 nA at typ and ff) | pump bench | met |
| vimon_lo, vimon_hi | ±30 mV | lo -1.5 / -1.5 / -1.5 mV, hi 0.5 / 0.5 / -0.5 mV | pump bench | met |
| pfd_reset, pfd_small, pfd_off | 100 to 200 ps, 10 to 40 ps, 0 | reset 132 / 154 / 108 ps, small 26.0 / 27.9 / 25.4 ps, off 0 / 0 / 0 | pump bench | met |
| lvlup_delay | <= 1 ns | 0.52 / 0.84 / 0.35 ns | pump bench | met |
| fll_settle, fll_err | <= 5 us, <= 1 MHz at typ | 3.55 us, 0.12 MHz | fllacq bench, typ (oscillator and ÷32 a fitted stand-in) | met |
| divchain_72, divchain_58 | 0 count error | 0 at every corner | divchain bench | met |
| tap_spacing_on, tap_spacing_off, tap_shift | ±3, ±3, ±0.5 deg | on -0.05 / -0.07 / -0.03, off -0.06 / -0.10 / -0.03, shift 0.008 / 0.023 / 0.006 deg | tap bench | met |
| tap_duty_i, tap_duty_q | 48 to 52 % | I 50.00 / 50.00 / 50.00 %, Q 50.00 / 50.00 / 50.00 % | tap bench | met |

The whole loop at typ (loop bench, schematic, same run): warm start on band 3 from VI 1.3235 V, the tank +0.35 MHz
off before EN_SS, a preset of 41.0 degrees from the 539.9 ps REF delay; locked with no slip, LOCK high and FLAG low
at the end, the last ten sampled errors within 1.5 degrees, 10.6 ppm over the last 20 cycles, 45.1 mW with the
helper off, bank alternation -1.9 degrees. The sampled phase undershoots by 17 degrees before it settles
(failure note 09); the single-pole fc_est is not printed, since the error does not decay monotonically over edges 1
to 5. `doc/loop-swaps.md` lists the runs that closed the loop block by block.

## Commands

Set-up on a fresh machine is done by the commands themselves (Python packages by `.ci/run`).

| command | what it does |
|---|---|
| `make loop CORNER=typ` | the main job: the whole loop on transistors with the logic through d_cosim, warm start, 40 reference cycles |
| `make test` | what CI runs: unit tests, the logic testbench, then `signoff run` on each configuration in `signoff/`; prints `signoff/pending` and each bench's CPU and wall time with their sum |
| `make model`, `budget`, `layout`, `ripple`, `datasheet` | not built yet; each exits non-zero and names its pending item |

The project needs `signoff` (the sign-off tool on this machine's PATH), ngspice 45 with the kit's OSDI models,
Verilator, Icarus Verilog, Yosys and Python 3 with numpy, scipy, matplotlib and pytest. Only the last line
`SIGNOFF PASS` of `signoff run signoff/tally-lock.toml` signs the IP off; `SIGNOFF OPEN` means that every miss is on
the list in `signoff/pending`, which CI prints.

The clean-clone `.ci/run` above took 65 minutes on this machine (8 cores), with `make test` running the benches
side by side. The benches' CPU time together was 204.8 minutes, over the 150 minutes that a two-core CI allows
(pending item ci-cpu-time): in seconds, loop 3887 (typ; the whole deck alone is one hour on one core), lockdet
1569 / 1432 / 1542, vco 476 / 539 / 568, fllacq 986 (typ), divchain 304 / 320 / 347, pump 58 / 60 / 53, tap 36 / 37
/ 37, ldo 12 / 13 / 9, logic 0.3 (typ / ss / ff).

## Block notes

Every block of the tally-lock architecture (Blocks) is one subcircuit file in `analog/`, with the reason for each
size beside its device. The top `analog/tally_lock.spice` joins them; a bench supplies the logic as the subcircuit
`tally_logic` (d_cosim around `rtl/`, built by `bench/cosim.py`). `doc/blocks.md` fixes the levels, bias currents,
clock phases and loop sign that every block keeps; `doc/registers.md` gives the register map and the warm-start
rule; `doc/design_review.rst` records each case of the design reviews and what answers it. The design differs from
the architecture where listed below.

| block | where it differs from the architecture | why |
|---|---|---|
| bgr | six ports IB0 to IB5; the currents are PTAT (44 to 62 µA over the corners) | the pumps want a gm that tracks a kit resistor |
| ldo | port VDD added; 400 pF of output capacitance | PG is a VDD-level output; the 50 MHz PSRR |
| bgr, ldo | EN tied to VDD at the top | the logic runs before the regulator; the sequencer waits for PG |
| vco | a set bank bit lowers the frequency (band 7 is the lowest); most of the tank's fixed capacitance is MOS; the top's tank wires (4 fF a side) are in the vco | the cap_cmim corner then moves only the bank (design review R4); every bench that loads the tank sees the wires (L1) |
| vimon | port VDD added; thresholds at VREG − 1.9 V and VREG − 0.6 V, not − 1.8 V and − 0.7 V | LO and HI are VDD-level outputs; a band must span 1.2 steps between the worst-case thresholds at every corner (second review, case 1), and the pumps' compliance allows the wider window |
| refbuf | CKR comes from its own Schmitt trigger; CKS0 and CKS1 keep the plain inverter path | with REF stopped, the self-biased input rests at its trip point and CKR chattered, which kept restarting refdet's timer (second review, case 3; failure note 70) |
| div2h | a 1 Mohm rhigh keeps 2 µA in the clock bias diode while EN_H is low | the clock bias and its coupling capacitors no longer float with the helper off, and stay charged for the helper's start; it is not the cure of the loop deck's time-step stop (failure note 08) |
| gmpump, fllpump | port IB added | bias from bgr |
| gmpump | the P output is 4/3 and the I output 3/4 of the first cut; the loop bench writes pump trim 11 | sized from the measured A_s (0.19 V/rad) and K_I (failure note 05) |
| lpf | R_P is 6.46 kΩ including the bias divider, so f_c is near 6 MHz at pump trim 11 with the zero at 0.74 MHz; R_Z is 13 kΩ with 45 µA from fllpump | the loop settles its frequency within the loop bench's 40 cycles (failure note 09); K_I measured 155 to 161 MHz/V at typ, not 110 |
| lockdet | the replica banks are written out again with sspd's sizes | lockdet stays a leaf cell |
| cml2cmos | the VREG port is unused inside | the CML input is AC-coupled |
| tspcdiv4, tspc2 | RST held low at the top | the search that resets and reads them comes with the full sequencer |
| logic | its clock is CKS0 (REF/2) and its power is not in the loop's power figure | d_cosim has no supply current |

## Benches

Each bench is a Python script in `bench/` that writes plain ngspice decks into its run folder under `build/`
and prints its figures for signoff; a deck can be rerun by hand with `ngspice -b deck.sp` in that folder, with `SPICE_USERINIT_DIR` pointing at
`build/signoff/<config>/spice` (where signoff puts the kit's OSDI loading), as signoff sets it.

| bench | what it runs |
|---|---|
| loop | the whole top on transistors with the logic through d_cosim: warm start on band 3, tank kicked from its operating point, 40 reference cycles from EN_SS (typ only) |
| vco | coil, core and tank buffer with the tank's real next stages (vcobuf into sspd and lockdet, div2q into both spine buffers with 150 fF a line, div2h on the tap); every band at VI 0.63 and 1.87 V, K_I and K_P at 6.4 GHz |
| ldo | bgr and ldo into a 17 mA load (a current source and 20 pF) with load steps, the ss trough of VDDH, PSRR at 1, 10 and 50 MHz, loop phase margin |
| lockdet | refbuf, sspd, lockdet and refdet: A_s, one window in lock, beats of 10 and 20 MHz, REF stopped low and high with a disturbance |
| pump | gmpump, lpf, fllpump, vimon, pfd and lvlup, each on transistors, with sources at the filter's compliance points where a pump drives it |
| fllacq | the helper loop's acquisition on transistors (fllpump, pfd, lpf, divider) around a fitted oscillator stand-in |
| divchain | div2q with both spine buffers, both div2h, cml2cmos, tspcdiv4 and the CNT_CLK stage, counted over 384 input cycles at 7.2 and 5.8 GHz |
| tap | div2q's I/Q spacing and duty at the spine crossings with the helper on and off, nominal devices |
| logic | the logic's Icarus testbench, reset included |
