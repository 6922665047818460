# 135: the settle bench's lpf sat on div2q's I output

**Seen.** The first step decks of the settle bench, run at typ before it was committed (3 to 4, 4 to 2 and 4 to 6),
held VI at 1.826 V with PRE on, and an operating point of the same deck put lpf's divider node V_B at 1.827 V in
place of VREG/2. The lpf alone at the same supplies gave 1.2500 V.

**Cause.** The vco bench's tank loads name div2q's I outputs `ip` and `in`, and the bench wired lpf's IP port to a
node also named `ip`. div2q's output then drove V_B through R_PS.

**Fix.** lpf's pump ports are on `ipump` and `iint`, as in the top. The step decks now hold VI at 1.249 V before the
step.

**Shown by.** The typ section of `doc/search-settling.md`, whose step decks start at 6292.3 MHz on band 4 and
6388.3 MHz on band 3.
