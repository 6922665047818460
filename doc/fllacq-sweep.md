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

CI's fllacq bench runs the side whose bench deck settles later, and fails when a bench deck's run of the record
missed or failed, or when the sha256 of a covered block in its netlist, or of a deck's code, differs from the
corner's record here.

## typ

Run on commit 038d8708a3d53a257f7a48abc79b15ee9506f2b0, schematic netlists.

| netlist or deck | sha256 |
|---|---|
| pfd | e7858e9ed2a83b3ca28c446c765b96019b04bd967fe3882d9a791a5c53c333f9 |
| fllpump | b2abd6692aab70a35630b6f3890d10038a3db08e646af543288dbbf5539c4559 |
| lpf | cb047315e325d5458491fe269d30d4e0bf38450bfca79b77d64108f0d2d00c82 |
| coil_pi | 14c9248c6d0c2b5aa054a5c8de5a0cc7d214646addfd38db9c29372bb4d1057f |
| vco | e5b6e97f6029eb71d60c854b72bce0d93765e52e314f49d4ee7f2cbf36f83e0a |
| vcobuf | faa3607958c0356b36b7c79a953293a5cfaee4ea1b44c8cd49cb10d8d93d8b5b |
| sspd | f6a5307043b3b04d100ac20afe865e619280d92fa224d76d851fccfea33a049d |
| div2q | 2c8749fe08aef467c36b1ab926c3cae8f57d1c1175166794cbb2677b95b12f67 |
| spinebuf | 02b1193508abd3ef312fd1faaf32e9db5ec18498b99531ea783af7d81fbbc554 |
| div2h | 77ee11fbba722e321e04336552e99871e2967f24d9269564b135e38500cfe85e |
| acquisition | ee1d523bc0d855350be648766aa3e24363f99784a79d5c32160a6ef4943a00ed |
| fit | 372ca5d593b06afa98fca6ab4689ea04131b2072b108fbf147bc45a50d5b65d6 |
| vcodiv | b0d9c7186e05ff07fca2276230f682b26b8f02d4ca5d7614c55d3da179eeaca3 |

| band | f at VI 0.500 V (GHz) | f at VI 0.875 V (GHz) | f at VI 1.250 V (GHz) | f at VI 1.625 V (GHz) | f at VI 2.000 V (GHz) | slope at 6.4 GHz (MHz/V) |
|---|---|---|---|---|---|---|
| 3 | 6.2941 | 6.3345 | 6.3884 | 6.4498 | 6.4765 | 162.68 |

| side | deck | step limit (ps) | trtol | VI start (V) | settled (us) | mean error (MHz) | CPU (s) | Newton iterations | row |
|---|---|---|---|---|---|---|---|---|---|
| above | bench | 100 | 20 | 1.6437 | 2.836 | -0.0001 | 408 | 391908 | met |
| above | reference | 100 | 7 | 1.6437 | 2.956 | 0.0007 | 477 | 427653 | met |
| below | bench | 100 | 20 | 0.9937 | 3.115 | 0.0065 | 496 | 388334 | met |
| below | reference | 100 | 7 | 0.9937 | 3.164 | 0.0029 | 518 | 431385 | met |

| side | settling moved (us) | mean error moved (MHz) | largest f difference (MHz) | largest in the last 1 us (MHz) |
|---|---|---|---|---|
| above | -0.120 | -0.0007 | 0.717 | 0.0422 |
| below | -0.049 | +0.0036 | 0.807 | 0.0374 |

| CI runs the side | settled (us) |
|---|---|
| below | 3.115 |
