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

RESULTS-TABLE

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
| lpf | R_P is 4.3 kΩ including the bias divider; R_Z is 13 kΩ with 45 µA from fllpump | K_I measured 161 MHz/V at typ, not 110 |
| lockdet | the replica banks are written out again with sspd's sizes | lockdet stays a leaf cell |
| cml2cmos | the VREG port is unused inside | the CML input is AC-coupled |
| tspcdiv4, tspc2 | RST held low at the top | the search that resets and reads them comes with the full sequencer |
| logic | its clock is CKS0 (REF/2) and its power is not in the loop's power figure | d_cosim has no supply current |
