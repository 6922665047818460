# 219: bench decks fed their biases from ideal sources where the top feeds them from bgr

## Seen
In a clean-clone CI of c418e99 on this machine (as read from the design review of the start-up and the benches'
reproducibility), fllacq's acquire_below deck at typ, the side CI runs, stopped at 1.666 us with "timestep too small,
trouble with node ib" after 115106 iterations, and a rerun by hand stopped the same way. Its sweep record had run
the same deck, with the same sums, to 6 us in 388732 iterations. With 100 fF added on ib it ran to its end, and with
reltol 5 % tighter or the step limit 5 % shorter it also ran through, so the outcome hung on the machine's last bits.
The deck fed fllpump's IB from an ideal 50 uA source into the pump's diode. In the top that node is bgr's IB5, a
PMOS mirror output with its own drain capacitance and 40 fF of wire.

Reading every bench deck (bench/*.py and bench/*.sp) for the same pattern found ideal currents into a diode or a
bias input in the decks below, where the top feeds each from bgr.

## Cause
An ideal current source has no capacitance and no conductance, so a bias node fed by one is held only by its diode
and whatever gates hang on it. The node is then stiffer than in the top, and where the deck switches (fllpump's
enables and pulses sit on ib) the solver meets it at its own time constant of a few ps. The bench rule that every
bias is fed as the top feeds it had not been applied to these decks.

## Fix
Every deck below now takes its biases from one bgr on transistors, from the corner's VDDH with EN on VDD, wired as in
the top. The outputs whose blocks a deck leaves out go into 18 kohm, about the 0.9 V at which the users' diodes hold
them, as the CML benches already did. Each bias node so carries its mirror output's capacitance and bgr's PTAT or
VBG/R current. The tank's supply stays as each deck had it. bgr is added to the cells of the fllacq and settle
benches.

| bench, deck | fed before | fed now |
|---|---|---|
| fllacq, acquisition (both sides) | fllpump IB: 50 uA ideal | bgr IB5 |
| vco and every bench that runs the band decks (top.oscillator_deck: band, sweep, ki and kp decks; fllacq's fit; the pump bench's turn-on gains; the model's short decks; the loop's band decks; lockdet's tank swing) | vco tail IBT, div2q IBD, spinebufs IBSI and IBSQ: 50 uA ideal each; first div2h IBH1: 45 uA ideal | bgr IB0, IB1, IB2, IB3 and IB6; IB4, IB5 and IB7 into 18 kohm |
| vco pair, start and small decks; the loop's preset deck (top.regulated_deck) | bgr and ldo already, swapped in for the ideal sources | the band deck's own bgr; the swap now puts only the ldo in place of the 2.5 V source, and the deck's text is the same as before but for blank lines and the instance's case |
| loop, divider deck (div2q's current for its stand-in) | div2q, both spinebufs: 50 uA ideal; first div2h: 45 uA ideal | bgr IB1, IB2, IB3, IB6 |
| loop, ten-cycle, settling and whole decks | the top's own bgr | unchanged |
| model and loop fits (fits.py), varactor deck | vco tail: 50 uA ideal | bgr IB0 |
| model and loop fits, zero decks | gmpump IB: 50 uA ideal | bgr IB4 |
| model and loop fits, pump settling deck; pump and model, gmpump deck | bgr IB4 already | unchanged |
| pump and model, fllpump deck | fllpump IB: 50 uA ideal | bgr IB5 |
| pump and model, pfd decks (fllpump as the pfd's load) | fllpump IB: 50 uA ideal | bgr IB5 |
| pump, turn-on deck | gmpump IB: 50 uA ideal | bgr IB4; the vco's tail stays held at 0 V, since the deck wants the varactors with the tank at rest |
| settle, bank-step decks | vco tail, the tank's loads and the second div2h (IBH2, 45 uA): ideal | bgr IB0 to IB3, IB6 and IB7 |
| settle, PRE decks | fllpump IB: 50 uA ideal | bgr IB5; the vco's tail stays held at 0 V (tank at rest) |
| tap, divchain | bgr already | unchanged |
| ldo | bgr and ldo on transistors, bgr's outputs into 0.9 V sources | unchanged (the outputs are loads there, not feeds) |
| lockdet, refloss (bench/refloss.sp) | no bias input: vcobuf, sspd, lockdet, refbuf and refdet take none | unchanged |

The lpf, vimon and lvlup decks have no bias input either. The current sources left in the decks are test signals,
not biases: the oscillator decks' 50 ps kick, the lpf deck's AC source on IP and its 10 uA through the bypass switch,
and the ldo bench's load.

## Shown by
The unit tests check each deck above for its bgr line and for no ideal bias source. The benches whose decks changed
ran at the corners below on 1f39aaf (schematic netlists, one ngspice at a time, the machine shared with other work),
against the clean-clone CI on 9533993.

| figure | before, typ / ss / ff | on bgr, typ / ss / ff |
|---|---|---|
| osc_fmin (GHz) | 5.957 / 5.955 / 5.955 | 5.9576 / 5.9597 / 5.9536 |
| osc_fmax (GHz) | 6.827 / 6.911 / 6.736 | 6.8276 / 6.9148 / 6.7360 |
| osc_overlap (% of a step) | 72.2 / 45.1 / 105.5 | 72.01 / 43.07 / 106.99 |
| osc_span (steps) | 1.68 / 1.41 / 2.01 | 1.678 / 1.394 / 2.025 |
| vco_vbc (V) | 0.141 / 0.165 / 0.073 | 0.1409 / 0.1645 / 0.0726 |
| vco tail current at 6.4 GHz (mA) | 3.157 at typ | 3.208 / 3.785 / 2.820 |

The tail now carries bgr's PTAT current, so at ss the band decks' swing and tail rise to those of the preset deck
(1.212 V pp, 3.79 mA) and at ff they fall (0.926 V pp, 2.82 mA); the least overlap at ss fell by 2 points of a step
and the least span by 0.02 steps. In the pump bench at typ fllpump's UP current went from 41.16 to 41.77 uA (mismatch 0.514 to
0.521 %), the turn-on kick from 0.2625 to 0.2653 deg and from -5.118 to -5.102 kHz, its VP area from 3.53 to
3.76 mV ns (gmpump now on bgr's IB4), and the turn-on gains from 39.91 to 39.75 MHz/V (K_P) and 156.3 to 156.7 MHz/V
(K_I). The gmpump, vimon, lvlup and lpf figures did not move, and pfd_reset moved by 0.01 ps. In the model bench
at typ A_s fell from 0.1955 to 0.1895 V/rad and the sampler's memory share went from -0.058 to -0.064 (the zero
decks' gmpump on bgr), so f_c went from 4.07 to 3.93 MHz, bw_mhz from 5.63 to 5.42 MHz and bw_lo_mhz from 5.05 to
4.85 MHz, with pm_deg at 70.85 deg; lock_time stays missed (21.58 us against 21.73). Every row met before is met.
The fllacq runs are in failure note 220.
