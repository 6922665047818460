# 116: the model was fitted to a tank swing and a varactor that the loop does not have

**Seen.** The review of the loop at every corner (finding T2). The model bench's phase scan drove the samplers with
lockdet's carrier at the swing typed into the lockdet bench (1.069 / 1.018 / 1.100 V pp at typ / ss / ff), while the
loop bench's preset deck on bgr and ldo measures 1.086 / 1.248 / 0.956 V pp. The filter decks carried a typed 0.3 pF
for the P varactor on VP. At ff the model closed the loop on band 2 at VI 1.08 V (K_I 127 MHz/V), while every loop
run is on band 3 at VI 1.61 V.

**Cause.** The fit inputs were chosen once, when the block benches were written, and were not taken again from the
decks that the loop runs.

**Fix.** The model bench calls the loop bench's preset deck on band 3 and drives the scan at that deck's swing, takes
the varactors' capacitance from an AC deck on the vco at the preset's operating point, and closes the linear loop
on band 3 at its preset VI and on every band the search can leave it on, at both ends of vimon's window.

**Shown by.** The model bench at typ, ss and ff (schematic block decks):

| figure | typ | ss | ff |
|---|---|---|---|
| tank swing (V pp) | 1.0858 | 1.2478 | 0.9565 |
| sampler_a_s (V/rad), before → now | 0.1751 → 0.1764 | 0.1125 → 0.1224 | 0.2223 → 0.2071 |
| capacitance on VP, on VI (fF) | 55.0, 242.9 | 53.8, 293.4 | 60.4, 201.2 |
| osc_k_i at band 3's preset VI (MHz/V) | 155.9 at 1.3206 V | 149.2 at 1.1440 V | 182.1 at 1.6093 V |
