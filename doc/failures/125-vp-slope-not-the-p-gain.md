# 125: the ten-cycle run's VP slope is not the loop's P gain

**Seen.** The ten-cycle run's VP slope against the sampled error was −1.24 / −1.70 / −1.30 mV/deg at typ / ss /
ff, where the model bench's A_s·G_P·R_P gives 1.63 / 1.03 / 2.08 mV/deg: −24, +66 and −38 % off, and in the
opposite order over the corners. We reran the ten-cycle run at the three corners by hand on this commit's netlists
(the loop bench's deck with the pump's output, V_B and IB4 probed besides) and got the same −1.239, −1.698 and
−1.301 mV/deg.

**Cause.** The figure is not a gain measurement, and the model's inputs are close to the transistors':

- VP is read 1 ns after each edge, while the filter's pole (2.2 to 3.1 ns) still carries most of the last sample,
  and in ten cycles the error moves by up to 14 degrees an edge. Fed with the run's own held samples, a P path
  alone (V_B + R_P G_P v_s through the measured R_P C_P) gives −1.27, −0.86 and −1.68 mV/deg by the same fit, 0.81,
  0.79 and 0.87 of A_s·G_P·R_P with the run's fitted A_s.
- The pump's turn-on kick (design review T1) pulls VP down by 136 to 159 mV 10 to 25 ns after EN_SS. Its part of
  the fit is +0.03, −0.84 and +0.38 mV/deg at typ, ss and ff, the largest where the P path is weakest, so the ss
  figure comes out highest.

The inputs themselves, each from a short deck of one block with its real loads at the corner:

| input | typ | ss | ff | model bench (typ / ss / ff) |
|---|---|---|---|---|
| A_s of the run's held samples, sine fit with a bank offset (V/rad) | 0.179 | 0.131 | 0.210 | 0.175 / 0.1125 / 0.2223 |
| share of the last sample carried into the next, same fit with memory | 0.14 | 0.28 | 0.19 | not modelled |
| IB4 from bgr (µA) | 50.9 | 61.7 | 43.7 | 50, ideal |
| G_P·R_P into lpf, IB4 from bgr, held nodes at 0.6 / 0.55 V | 0.528 / 0.516 | 0.529 / 0.510 | 0.521 / 0.512 | 0.532 / 0.525 / 0.536 |
| P varactor in the running tank, VP 1.25 to 1.35 V (fF) | 52 | 51 | 55 | 300, typed |
| C_P with gmpump on IP and that varactor (pF) | 0.407 | 0.432 | 0.380 | 0.584 at typ, without gmpump |

The transistors' A_s·G_P·R_P from these (the run's A_s, G_P·R_P at 0.6 V) is 1.65 / 1.21 / 1.91 mV/deg against
the model's 1.63 / 1.03 / 2.08, so the model is −1, −15 and +9 % off. The gain's error is the model's A_s at ss and
ff, fitted on an ideal tank at a typed swing (design review T2). The pump's bias from bgr moves G_P·R_P by +2 % at
ss and −2 % at ff, and the held common mode by −2 to −4 %. C_P is 30 % high in the model, which moves only the P
path's pole (42 to 61 MHz at typ, 1.6 degrees at the crossover). The memory share comes from ten samples and five
unknowns, so it is an indication, not a figure.

**Fix.** Not applied here; the benches and fits named belong to others in this version.

- Judge the ten-cycle run's VP slope against the model's VP read the same way from the same preset
  (`bench/match.py` returns VP and VI at every edge, 1 ns after it), or regress VP on the held samples through the
  filter, never against A_s·G_P·R_P.
- Start the runs with EN_SS high from t = 0, so that the kick is not in them, and mend the kick in the pump (T1).
- Fit A_s on the tank's own swing and C_P with the measured varactor (T2).

**Shown by.** The hand-run ten-cycle decks above and the short decks of the table (gmpump into lpf at DC, the
vco's deck with a 0.1 V VP step and the source's charge integrated, the AC impedance at IP with gmpump on it), run
at each corner with this commit's netlists.
