# tally-lock

tally-lock is a 6.4 GHz sub-sampling PLL for IHP SG13G2 with its own 2.5 V regulator. It locks an npn13G2 LC
oscillator to the 32nd harmonic of a 200 MHz reference and gives 3.2 GHz I and Q clocks to the two differential
clock spines (150 fF per line) of a wide stacked-memory PHY. The phase detector is a pair of transmission-gate
track-and-hold banks that sample the tank on alternate reference edges, and a non-pulsed transconductance pump
is always driven by the bank that holds. A frequency helper (÷32 chain, PFD and a small pump) brings the loop into
range after a bank search, and a replica of both sampling banks detects loss of lock. The circuits are hand-written
ngspice netlists on the kit's devices, and the logic is SystemVerilog.

```
 REF 200 MHz ──[refbuf]──┬─ CKS0/CKS1 (REF/2, ping-pong) ──► sspd banks A/B, lockdet replica
 (50 ohm)                ├─ CKR ──► pfd, refdet ──► REF_LOST
                         └─ CKS0 = logic clock (100 MHz)
 VDDH 3.3 V ─[bgr]─[ldo]── VREG 2.5 V ──► vco, vcobuf, div2q, div2h, spinebuf, pump outputs, lpf

 tank ─[vcobuf]─► sspd ─► gmpump ─ IP ─► VP (R_P)  ─► P varactor
                                 └ II ─► VC (C_I) ─R_Z/BYP─ VI ─► I varactor ◄─ fllpump ◄─ pfd ◄─ ÷32
 tank ─[div2q]─ I, Q 3.2 GHz ─[spinebuf ×2]─► CKI_P/N, CKQ_P/N
          └─ tap ─[div2h]─[div2h]─[cml2cmos]─[tspcdiv4]─ 200 MHz ─► pfd
                                                       └─[tspc2]─ CNT_CLK 100 MHz ─► logic
 vimon (VI window) ─► logic;  logic: warm start, enables, lock status, REF_LOST, registers
```

## Results

Figures are from the schematic netlists (no block is drawn yet), from `signoff run signoff/tally-lock.toml` and, for
the loop, from its whole-transistor run at typ; "typ/ss/ff" lists the value at each corner run. Rows of the
specification come first, then the project's own rows.

| row | limit | figure | run | state |
|---|---|---|---|---|
| osc_fmin | <= 6.24 GHz | 5.949 / 5.940 / 5.950 | vco bench, transistors | met |
| osc_fmax | >= 6.56 GHz | 6.826 / 6.896 / 6.739 | vco bench | met |
| osc_overlap | >= 20 % of a step | 80.5 / 54.1 / 113.3 | vco bench | met |
| jitter, jitter_stretch | <= 1.5 ps (stretch 1.0) | not measured | budget (model) | pending: not built |
| supply_jitter | <= 2 ps pp at ss | not measured | ripple bench | pending: not built |
| ref_spur | <= -40 dBc | not measured | spur bench | pending: not built |
| bandwidth | 3 to 8 MHz | not measured | model | pending: not built |
| phase_margin | >= 50 deg | not measured | model | pending: not built |
| lock_time, lock_time_stretch | <= 20 us (stretch 10) | not measured | model | pending: not built |
| model_scenarios | 0 failures | not measured | model | pending: not built |
| quad_spacing, duty_i, duty_q | ±3 deg, 48-52 %, 30 samples | not measured | quad bench | pending: not built (tap bench below, nominal) |
| power | <= 60 mW at typ | 45.1 | loop bench, whole transistor loop, typ | met |
| loop_lock_typ | 1 at typ | 0 | loop bench, typ | pending: 8.7 MHz initial error, pulled in with two slips |
| loop_lock | 1 at every corner | 0 at typ | loop bench, typ; ss and ff not built | pending |
| loop_freq | <= 20 ppm | 1404 at typ | loop bench, typ; ss and ff not built | pending |
| loop_slips | 0 | 2 at typ | loop bench, typ; ss and ff not built | pending |
| model_match | <= 20 % | not measured | model against the loop | pending: the model is not built |
| logic_bench | 0 failures | not measured | logic bench around the model | pending: not built |
| logic_reset | 0 unknown | 0 | logic bench (Icarus testbench) | met |
| flow_setup, flow_hold, flow_route | >= 0 ns, >= 0 ns, 0 | not measured | OpenROAD flow | pending: not built |
| bgr_vbg | 1.176 to 1.224 V | 1.198 / 1.209 / 1.192 | ldo bench | met |
| ldo_vreg, ldo_vreg_min, ldo_vreg_max | 2.45 to 2.55 V at 0, 17, 20 mA | 2.497 / 2.518 / 2.485 at 17 mA | ldo bench | met |
| ldo_sat_margin | >= 0.1 V at the ss trough | 0.247 | ldo bench, ss | met |
| ldo_psrr_1m, ldo_psrr_10m, ldo_psrr_50m | >= 40, 26, 20 dB at ss | 15.1, 10.4, 21.4 | ldo bench, ss | 50 MHz met; 1 and 10 MHz pending after two attempts |
| ldo_pm | >= 55 deg | 66.9 / 68.2 / 66.2 | ldo bench | met |
| ldo_iq | <= 0.3 mA | 0.241 / 0.224 / 0.291 | ldo bench | met |
| lockdet_quiet | 0 toggles in lock | 0 / 0 / 1 | lockdet bench | pending at ff |
| lockdet_beat10, lockdet_beat20 | FLAG within a window | 1 at every corner | lockdet bench | met |
| refdet_detect, refdet_quiet | 10 to 50 ns, no false flag | 23.8 / 27.1 / 18.3 ns, 0 | lockdet bench | met |
| gmpump_leak, fllpump_leak | <= 1 nA | 0.175, 0.218 (ss) | pump bench | met |
| vimon_lo, vimon_hi | ±30 mV | -1.5, -0.5 (worst) | pump bench | met |
| pfd_reset, pfd_small, pfd_off | 100-200 ps, 10-40 ps, 0 | 132 / 154 / 108 ps, 26-28 ps, 0 | pump bench | met |
| lvlup_delay | <= 1 ns | 0.52 / 0.84 / 0.35 | pump bench | met |
| fll_settle, fll_err | <= 5 us, <= 1 MHz at typ | 3.54 us, 0.13 MHz | fllacq bench, typ (oscillator and ÷32 a fitted stand-in) | met |
| divchain_72, divchain_58 | 0 count error | 0 at every corner | divchain bench | met |
| tap_spacing_on, tap_spacing_off, tap_shift | ±3, ±3, ±0.5 deg | within 0.1, shift 0.022 | tap bench | met |
| tap_duty_i, tap_duty_q | 48 to 52 % | 50.00 | tap bench | met |

## Commands

Set-up on a fresh machine is done by the commands themselves (Python packages by `.ci/run`).

| command | what it does |
|---|---|
| `make loop CORNER=typ` | the whole loop on transistors with the logic through d_cosim: warm start, 40 reference cycles |
| `make test` | what CI runs: unit tests, the logic testbench, then `signoff run` on each configuration in `signoff/` |
| `make model`, `budget`, `layout`, `ripple`, `datasheet` | not built yet; each exits non-zero and names its pending item |

The project needs `signoff` (the sign-off tool on this machine's PATH), ngspice 45 with the kit's OSDI models,
Verilator, Icarus Verilog, Yosys and Python 3 with numpy, scipy, matplotlib and pytest. Only the last line
`SIGNOFF PASS` of `signoff run signoff/tally-lock.toml` signs the IP off; `SIGNOFF OPEN` means that every miss is on
the list in `signoff/pending`.

## Block notes

Every block of the tally-lock architecture (Blocks) is one subcircuit file in `analog/`, with the reason for each
size beside its device. The top `analog/tally_lock.spice` joins them; a bench supplies the logic as the subcircuit
`tally_logic` (d_cosim around `rtl/`, built by `bench/cosim.py`). `doc/blocks.md` fixes the levels, bias currents,
clock phases and loop sign that every block keeps. The design differs from the architecture where listed below.

| block | where it differs from the architecture | why |
|---|---|---|
| bgr | six ports IB0 to IB5; the currents are PTAT (44 to 62 µA over the corners) | the pumps want a gm that tracks a kit resistor |
| ldo | port VDD added; 400 pF of output capacitance | PG is a VDD-level output; the 50 MHz PSRR |
| bgr, ldo | EN tied to VDD at the top | the logic runs before the regulator; the sequencer waits for PG |
| vco | a set bank bit lowers the frequency (band 7 is the lowest); most of the tank's fixed capacitance is MOS | the cap_cmim corner then moves only the bank (design review R4) |
| gmpump, fllpump | port IB added | bias from bgr |
| vimon | port VDD added | LO and HI are VDD-level outputs |
| gmpump | the P output is 4/3 and the I output 3/4 of the first cut; the loop bench writes pump trim 11 | sized from the measured A_s (0.19 V/rad) and K_I (failure note 05) |
| lpf | R_P is 4.3 kΩ including the bias divider; R_Z is 13 kΩ with 45 µA from fllpump | K_I measured 161 MHz/V at typ, not 110 |
| lockdet | the replica banks are written out again with sspd's sizes | lockdet stays a leaf cell |
| cml2cmos | the VREG port is unused inside | the CML input is AC-coupled |
| tspcdiv4, tspc2 | RST held low at the top | the search that resets and reads them comes with the full sequencer |
| logic | its clock is CKS0 (REF/2) and its power is not in the loop's power figure | d_cosim has no supply current |
