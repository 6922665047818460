# Helper-loop acquisition sweep

This record is written by the fllacq bench's sweep run (bench/fllacq.py, `make fllacq-sweep CORNER=typ`) and is not
edited by hand.

The sweep fits f(VI) on the band that holds 6.4 GHz, as the bench does, and runs the 6 us acquisition from 50 MHz
above and from 50 MHz below on the schematic netlists of bgr, pfd, fllpump and lpf and of the oscillator decks'
blocks.
Each side runs the bench's deck and, where the bench's step limit or trtol differs from the deck used before
(100 ps, trtol 20), that reference deck too. A run's row is met when it settles within 1 MHz of 6.4 GHz before 5 us
and its mean error over the last microsecond is under 1 MHz. The moved figures are the bench deck's less the
reference deck's from the same side, and the f differences compare f(VI(t)) of the two runs over the whole run and
over its last microsecond.

CI's fllacq bench runs the side whose bench deck settles later. It fails when a bench deck's run of the record
missed or failed, or when a sha256 sum of the corner's section differs from its own run. The sums cover:
- the netlists of bgr, pfd, fllpump and lpf, and of the oscillator decks' blocks (coil_pi, vco, vcobuf, sspd, div2q,
  spinebuf and div2h), which set the stand-in's f(VI);
- the acquisition deck's code for a fixed fit and start, the fit decks' code on the recorded band and the stand-in
  (vcodiv);
- the constants of the fllacq bench (offset, band, limits, run length, fit grid, step and trtol settings, sides) and
  of the oscillator decks (labelled vco), leaving out the record's own path, note and table heads;
- the corner's header with the files it includes, every path written from a label so that runs in different
  folders agree, the kit's model files that it loads (their contents), and ngspice's version with signoff's
  start-up file and the compiled models that it loads.

## typ

Run on commit b291e4cb72a92c3172db4d7f54b3b5f3ecd7a5b8, schematic netlists.

| netlist, deck or file | sha256 |
|---|---|
| bgr | fd8bf7940d8763659699eb5aedd93b583b8720455d90ba17d1b3e3ce0fec469f |
| pfd | e7858e9ed2a83b3ca28c446c765b96019b04bd967fe3882d9a791a5c53c333f9 |
| fllpump | b2abd6692aab70a35630b6f3890d10038a3db08e646af543288dbbf5539c4559 |
| lpf | cb047315e325d5458491fe269d30d4e0bf38450bfca79b77d64108f0d2d00c82 |
| coil_pi | 14c9248c6d0c2b5aa054a5c8de5a0cc7d214646addfd38db9c29372bb4d1057f |
| vco | c0f5fb7dce97e3f329e0b7178fff143b37e45906de03ce7c15e61ede6fb52766 |
| vcobuf | faa3607958c0356b36b7c79a953293a5cfaee4ea1b44c8cd49cb10d8d93d8b5b |
| sspd | fd4b667d7aa07e08cd789f878936d0f7eb6c951f89c46f81461398187323efe8 |
| div2q | 2c8749fe08aef467c36b1ab926c3cae8f57d1c1175166794cbb2677b95b12f67 |
| spinebuf | 02b1193508abd3ef312fd1faaf32e9db5ec18498b99531ea783af7d81fbbc554 |
| div2h | 77ee11fbba722e321e04336552e99871e2967f24d9269564b135e38500cfe85e |
| acquisition | 839b041d3bffb9ac92a42cbf95524985a490f2a19d7e954443ebb5b4aa4a5702 |
| fit | 9560d4574d01f72114aeb1190a017fa455048b76a118d2249efec919b5c91f05 |
| vcodiv | b0d9c7186e05ff07fca2276230f682b26b8f02d4ca5d7614c55d3da179eeaca3 |
| constants | 656e7209d8cdbe952a3fc180a78a4a21097a81aa64d914b4214e7abd9cb4e101 |
| header | c4ea938c7109bdf359b6c342b2626271c4d24461a380286f77e7461256116557 |
| models | a4f3c1a712f99068fbf103d1df19011a45d29d7f578d57fad42b4943f9385617 |
| simulator | 61d3c3d88e68c529d61d2b67422c4df8c61d504d30489cd8df212a20253c9165 |

| band | f at VI 0.500 V (GHz) | f at VI 0.875 V (GHz) | f at VI 1.250 V (GHz) | f at VI 1.625 V (GHz) | f at VI 2.000 V (GHz) | slope at 6.4 GHz (MHz/V) |
|---|---|---|---|---|---|---|
| 3 | 6.3049 | 6.3457 | 6.3997 | 6.4614 | 6.4880 | 165.25 |

| side | deck | step limit (ps) | trtol | VI start (V) | settled (us) | mean error (MHz) | CPU (s) | Newton iterations | row |
|---|---|---|---|---|---|---|---|---|---|
| above | bench | 50 | 20 | 1.5543 | 2.861 | 0.0006 | 426 | 503450 | met |
| above | reference | 100 | 20 | 1.5543 | 2.796 | -0.0016 | 345 | 393320 | met |
| below | bench | 50 | 20 | 0.9194 | 3.285 | 0.0028 | 421 | 506295 | met |
| below | reference | 100 | 20 | 0.9194 | 3.095 | 0.0092 | 312 | 388008 | met |

| side | settling moved (us) | mean error moved (MHz) | largest f difference (MHz) | largest in the last 1 us (MHz) |
|---|---|---|---|---|
| above | +0.065 | +0.0022 | 0.940 | 0.0414 |
| below | +0.190 | -0.0063 | 1.260 | 0.0326 |

| CI runs the side | settled (us) |
|---|---|
| below | 3.285 |
