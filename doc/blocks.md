# Block interfaces

These are the conventions every block in `analog/` keeps, so that the blocks join into `tally_lock` without glue.
Port orders are those of the tally-lock architecture (Blocks), with the additions listed at the end.

## Supplies and levels

| net | value | notes |
|---|---|---|
| VDDH | 3.3 V ±5% | bgr and ldo only |
| VREG | 2.5 V ±2% | from ldo; PG rises once VREG is above 90 % of 2.5 V; block benches feed it from a source of 2.5 V through 0.5 ohm |
| VDD | 1.2 V ±5% | CMOS side |
| VSS | 0 V | one ground, also the substrate (`bn` of npn13G2 and rppd, bulk of NMOS) |

- Control inputs named `*_H` (B0_H, B1_H, B2_H, EN_H, BYP_H, PRE_H) are VREG-level CMOS (0 or 2.5 V), driven by `lvlup`.
- Every other digital port is VDD-level CMOS (0 or 1.2 V), active high unless its name says otherwise.
- CML signals swing down from VREG: high level about VREG, low level about VREG − 0.4 V single-ended
  (0.8 V pp differential). A CML block shifts its own inputs to the level its topology needs (emitter followers
  or AC coupling with a local bias), so any CML output can drive any CML input.
- The tank nodes TP/TN sit at VREG (the coil's centre tap CT goes to VREG) and swing at least 0.8 V pp differential.
  The pair's bases are AC-coupled to the opposite collectors through 0.3 pF and sit at 0.84 VREG, some 0.45 V under
  the collectors, so the pair stays out of saturation on the largest swing. A deck that holds a state of the cycle
  (an operating point or `.noise` at a phase) must hold the bases and their coupling nodes too, or the coupling caps
  open and the bases rest at their bias.
- The samplers (sspd and lockdet's replica banks) AC-couple SP/SN and re-bias them to VDD/4, where their n switches
  keep 0.6 V of overdrive at ss and -40 C. A held sample's common mode, which gmpump's and the comparator's p pairs
  take, sits at 0.30 to 0.36 V over the corners.
- ldo's PG compares VREG's divided output with VBG ahead of the reference filter, so it rises only once VREG itself
  is above 90 % of 2.5 V, not once VREG follows a reference that is still rising.

## Bias currents

`bgr` sources eight currents IB0 to IB7 from VDDH through sg13_hv PMOS mirrors, into a diode-connected device
inside the block that uses it. The input node may sit anywhere from 0.4 V to 1.8 V. A block multiplies its unit by
its own mirror.

There are two kinds of output. The PTAT outputs come from the bandgap core, 50 µA at 27 C and 44 to 62 µA over the
corners, so that a pump's gm tracks its kit resistor. The CML outputs are VBG across R_ref, a string of 40 units of
div2q's own load rppd (w=2u l=2.1u), so a CML swing is (R_L/R_ref)·VBG times the mirror ratios and holds over
process and temperature while the current itself moves with the sheet resistance (45 to 54 µA a unit). The vco's
tail takes a CML unit too: the tank's swing is its tail current times a loss that is mostly the coil's, and a PTAT
tail moved that swing 1.6 times from -40 to 125 C. The CML
outputs are on whenever EN is high: a branch of their own keeps some 10 µA in the CML mirror diode, even before the
core has started, and takes as much off R_ref's follower, so the diode never runs dry in an iteration and still
carries VBG/R_ref.

| output | kind | unit at typ | block port |
|---|---|---|---|
| IB0 | CML | 49 µA | vco IBT |
| IB1 | CML | 49 µA | div2q IBD |
| IB2 | CML | 49 µA | spinebuf (I) IBS |
| IB3 | CML | 49 µA | spinebuf (Q) IBS |
| IB4 | PTAT | 50 µA | gmpump IB |
| IB5 | PTAT | 50 µA | fllpump IB |
| IB6 | CML | 44 µA | div2h (first) IB |
| IB7 | CML | 44 µA | div2h (second) IB |

IB6 and IB7 are 0.9 of the CML unit, so that the second div2h stays under its 1 mA at ff.

div2h passes its IB to the tail diode only while EN_H is high, and steers it to VSS while EN_H is low, so that
bgr's mirror stays saturated and its shared gate line is not kicked when the helper turns off. The clock bias of
div2h comes from VREG through its own diode, as in div2q, and keeps 2 µA while EN_H is low.

The benches that judge the CML swing (tap, divchain) run bgr on transistors, as the top does. Other block benches
replace bgr by ideal sources of the unit at typ (50 µA, or 45 µA for div2h).

Other blocks bias themselves from their own supply with kit resistors. cml2cmos has no tail: its input is
AC-coupled into self-biased CMOS on VDD.

## Clocks of the reference path

REF is a 200 MHz clock from a 50 ohm source. refbuf AC-couples it and makes:
- CKR: 200 MHz CMOS (VDD level), in phase with REF's rising edge.
- CKS0, CKS1: REF/2 phases, complementary and non-overlapping, both switching only on REF's rising edges.
  CKS0 falls on even REF edges and CKS1 falls on odd ones; the rising edge of each follows the other's falling edge
  after the non-overlap gap. A bank tracks while its clock is high and holds from its falling edge: that falling
  edge is the sampling instant. Bank A (VA_P/VA_N) runs on CKS0, bank B (VB_P/VB_N) on CKS1.
- CKS0 is also the logic clock (100 MHz).

## Lock detector decision

lockdet decides once a sample. Its comparator reads the holding replica bank, and two flops take the decision:
flop A latches bank A's as CKS1 falls and flop B bank B's as CKS0 falls, each before the other comparator pair can
move it. CMP is the XOR of the two flops, so it changes at most once a sample, and the chain that raises FLAG counts
its rising edges. A sample's decision reaches CMP as the next sample is taken, 0.2 to 0.6 ns after that edge over the
corners: bank A's moves CMP just after CKS0 rises and bank B's just after CKS0 falls (failure note 156, schematic).
The logic's synchroniser on CKS0's rising edge therefore takes one sample's decision a cycle. Benches and the model
read a decision against the sample before the last sampling edge.

## Loop sign and gains

- K_P = df/dVP and K_I = df/dVI, in Hz/V, as measured by the vco bench (positive when the frequency rises with the
  control voltage).
- gmpump: the current into IP is +G_P·(VX_P − VX_N) and into II is +G_I·(VX_P − VX_N), where X is the bank that
  holds (A while CKS0 is low, B while CKS1 is low). Each output follows a new held sample with its own time constant
  (tau_P, tau_I), some 1.6 to 2.5 ns with the mirrors' 1/1 µm units. The mirrors stay biased while EN_SS = 0, their
  currents steered into a dump node at VREG/2, and the outputs are then high-impedance.
- The loop locks on the falling zero of the held sample, where VX_P − VX_N falls through zero as the tank's phase
  advances against the reference. K_P, G_P and R_P are positive and neither vcobuf nor sspd inverts, so that zero is
  the stable one.
- A_s is the slope |d(VX_P − VX_N)/dθ| in V/rad at that zero, θ the tank's phase against the reference, with
  gmpump's inputs on the held nodes, read 30 ns after the phase has stepped and then held. A held sample moves by 0.90
  to 0.99 of its change within one edge, and the rest creeps in with the held common mode's time constant (about
  30 ns), so a scan that moves the phase every edge reads a lower slope. At a steady phase both zeros give the same
  slope, since a half turn of the carrier only swaps the two sides of each bank.
- The sampler's memory m is the share of the last held sample carried into the next: v_s = (1 − m) A_s sin θ + m v_s.
  It is negative (a kick moves the other bank's next sample against it), −0.03 to −0.08 over the corners and
  temperatures.
- First-cut targets at typ: A_s ≈ 0.3 V/rad, K_P ≈ 40 MHz/V, K_I ≈ 110 MHz/V, so G_P·R_P ≈ 0.27 for
  f_c = 3.3 MHz, and G_I ≈ 75 µA/V with C_I = 100 pF for f_z ≈ 1.2 MHz. They are recomputed from the measured gains.

## Divider chain

6.4 GHz tank → div2q (I/Q 3.2 GHz, tap) → div2h (1.6 GHz) → div2h (0.8 GHz) → cml2cmos → tspcdiv4 (200 MHz, to
pfd V) → tspc2 (100 MHz, CNT_CLK). Together ÷32 to the PFD.

## Port additions to the architecture

| block | addition | why |
|---|---|---|
| bgr | IB0..IB7 as eight ports | the architecture's IB[k]; IB6 and IB7 for the two div2h |
| div2h | IB at the end | tail reference from bgr's IB6 or IB7, steered to VSS while EN_H is low |
| every block | buses expand MSB first: B2_H B1_H B0_H, TRIM1 TRIM0 | one rule for every port list |
| ldo | VDD after VDDH | PG is a VDD-level output |
| vimon | VDD after VREG | LO and HI are VDD-level outputs |
| gmpump | IB at the end | pump bias from bgr |
| fllpump | IB at the end | pump bias from bgr |
| tspcdiv4 | ports VDD VSS CK RST OUT Q0 Q1 | Q0, Q1 are the first and second stage states |
| logic | DIVQ0 DIVQ1 after CNT_CLK, from tspcdiv4's Q0 and Q1 | the count reads the chain's states beside CNT_CLK's edges |
