# 126: the whole deck found no operating point with the pump and the bypass on

**Seen.** Loop bench at typ and ff (`signoff sim ... loop`, schematic, gmpump with its mirrors biased while off and
lpf with the bypass dummies of failure note 110): every operating-point deck of the ten-cycle run stopped with
"timestep too small" after gmin and source stepping had failed, at VI 1.3206, 1.3216 and 1.3196 V at typ and at
1.6090 and 1.6100 V at ff. The settling run's deck failed at its first VI at typ and ss. With the earlier pump, the
same decks converged with EN_SS, BYP and the other warm-start outputs high from the operating point on.

**Cause.** The whole deck's operating point converges only narrowly (failure notes 08 and 121). The pump now keeps
its mirrors biased and steers their currents between the outputs and a dump node, so with EN_SS high at the
operating point both halves of each steering pair sit near the switching level. On the failing typ deck, copies with
one output left low gave:

| left low at the operating point | operating point |
|---|---|
| EN_SS | fails |
| BYP | fails |
| LD_RST | fails |
| EN_SS and BYP | converges |

Raising gmin steps, iteration limits or the Sparse solver did not help. With EN_SS and BYP low, the settling run's
operating-point deck at typ still failed at all three VIs; a copy with LD_RST low as well converged, and so did one
with VI 3 mV higher (some 0.5 MHz of preset, too much to take).

**Fix.** EN_SS, BYP and LD_RST start low. EN_SS and BYP rise with the logic's first evaluation, 0.1 ns into the
run, as VIM_EN already did, and the pump's turn-on then moves the tank by under half a degree and 14 kHz at every
corner (failure note 110); the loop bench fails a run where EN_SS or BYP is low after 0.2 ns. That first evaluation
is a clock edge (CKS0 is high at the operating point), which ends LD_RST's cycle, so LD_RST never rises: in the
first ss run with LD_RST low the chain came out of the operating point with FLAG high and kept it, and ten_ok read
0. An .ic of 0 on the chain's five stage outputs broke the operating point again (typ ten-cycle and ff settling
decks, in a clean-clone CI run), and a .nodeset of the same left FLAG high. The warm-start wrapper now raises LD_RST
itself from its first evaluation to the next clock edge, the clearing cycle that the chain gets on entering WARM.

**Shown by.** The loop bench's operating-point decks at typ, ss and ff, and the runs started from them.
