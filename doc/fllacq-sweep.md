# Helper-loop acquisition sweep

This record is written by the fllacq bench's sweep run (bench/fllacq.py, `make fllacq-sweep CORNER=typ`) and is not
edited by hand.

The sweep fits f(VI) on the band that holds 6.4 GHz, as the bench does, and runs the 6 us acquisition from 50 MHz
above and from 50 MHz below on the schematic netlists of pfd, fllpump and lpf and of the oscillator decks' blocks.
Each side runs the bench's deck and, where the bench's step limit or trtol differs from the deck used before
(100 ps, trtol 7), that reference deck too. A run's row is met when it settles within 1 MHz of 6.4 GHz before 5 us
and its mean error over the last microsecond is under 1 MHz. The moved figures are the bench deck's less the
reference deck's from the same side, and the f differences compare f(VI(t)) of the two runs over the whole run and
over its last microsecond.

CI's fllacq bench runs the side whose bench deck settles later. It fails when a bench deck's run of the record
missed or failed, or when a sha256 sum of the corner's section differs from its own run. The sums cover:
- the netlists of pfd, fllpump and lpf, and of the oscillator decks' blocks (coil_pi, vco, vcobuf, sspd, div2q,
  spinebuf and div2h), which set the stand-in's f(VI);
- the acquisition deck's code for a fixed fit and start, the fit decks' code on the recorded band and the stand-in
  (vcodiv);
- the constants of the fllacq bench (offset, band, limits, run length, fit grid, step and trtol settings, sides) and
  of the vco bench, leaving out the record's own path, note and table heads;
- the corner's header with the files it includes, every path written from a label so that runs in different
  folders agree, the kit's model files that it loads (their contents), and ngspice's version with signoff's
  start-up file and the compiled models that it loads.

## typ

Run on commit 238d5fee280afa6bb6732108994b662fa923c6d9, schematic netlists.

| netlist, deck or file | sha256 |
|---|---|
| pfd | e7858e9ed2a83b3ca28c446c765b96019b04bd967fe3882d9a791a5c53c333f9 |
| fllpump | b2abd6692aab70a35630b6f3890d10038a3db08e646af543288dbbf5539c4559 |
| lpf | cb047315e325d5458491fe269d30d4e0bf38450bfca79b77d64108f0d2d00c82 |
| coil_pi | 14c9248c6d0c2b5aa054a5c8de5a0cc7d214646addfd38db9c29372bb4d1057f |
| vco | e5b6e97f6029eb71d60c854b72bce0d93765e52e314f49d4ee7f2cbf36f83e0a |
| vcobuf | faa3607958c0356b36b7c79a953293a5cfaee4ea1b44c8cd49cb10d8d93d8b5b |
| sspd | f6a5307043b3b04d100ac20afe865e619280d92fa224d76d851fccfea33a049d |
| div2q | 3f5f2611f19c15a37d42b1a456432bcf69773100e41495099072365ebe24170f |
| spinebuf | 02b1193508abd3ef312fd1faaf32e9db5ec18498b99531ea783af7d81fbbc554 |
| div2h | 60c03a6821d088820ac52374df740e6ec5dac8d3979b4f799c740f6c8ff5e188 |
| acquisition | ee1d523bc0d855350be648766aa3e24363f99784a79d5c32160a6ef4943a00ed |
| fit | 3d10e5f8472df8c846c5a858a4cedfe696fac90000e15f60644fca438f417a56 |
| vcodiv | b0d9c7186e05ff07fca2276230f682b26b8f02d4ca5d7614c55d3da179eeaca3 |
| constants | 60a4c1a6f21a38d3b595979223eb75653f8657535f547628bf2f9908d005ffc3 |
| header | c4ea938c7109bdf359b6c342b2626271c4d24461a380286f77e7461256116557 |
| models | a4f3c1a712f99068fbf103d1df19011a45d29d7f578d57fad42b4943f9385617 |
| simulator | 61d3c3d88e68c529d61d2b67422c4df8c61d504d30489cd8df212a20253c9165 |

| band | f at VI 0.500 V (GHz) | f at VI 0.875 V (GHz) | f at VI 1.250 V (GHz) | f at VI 1.625 V (GHz) | f at VI 2.000 V (GHz) | slope at 6.4 GHz (MHz/V) |
|---|---|---|---|---|---|---|
| 3 | 6.2941 | 6.3345 | 6.3884 | 6.4498 | 6.4765 | 162.68 |

| side | deck | step limit (ps) | trtol | VI start (V) | settled (us) | mean error (MHz) | CPU (s) | Newton iterations | row |
|---|---|---|---|---|---|---|---|---|---|
| above | bench | 100 | 20 | 1.6436 | 2.836 | -0.0001 | 357 | 391878 | met |
| above | reference | 100 | 7 | 1.6436 | 2.956 | 0.0007 | 468 | 427735 | met |
| below | bench | 100 | 20 | 0.9937 | 3.115 | 0.0065 | 382 | 388263 | met |
| below | reference | 100 | 7 | 0.9937 | 3.169 | 0.0029 | 463 | 431243 | met |

| side | settling moved (us) | mean error moved (MHz) | largest f difference (MHz) | largest in the last 1 us (MHz) |
|---|---|---|---|---|
| above | -0.120 | -0.0007 | 0.716 | 0.0422 |
| below | -0.054 | +0.0037 | 0.821 | 0.0373 |

| CI runs the side | settled (us) |
|---|---|
| below | 3.115 |
