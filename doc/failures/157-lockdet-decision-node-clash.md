# 157: the replica's held samples sat 0.3 V off after the decision flops went in

**Seen.** The first netlist with lockdet's decision flops, run on a short deck at typ (vcobuf from the tank source,
refbuf, sspd and lockdet, a 20 MHz beat for 130 ns, schematic), never raised CMP. The replica's held nodes sat at
0.9 to 1.4 V where sspd's sat near 0.5 V, and the replica's held samples ran from -486 to -37 mV around a mean of
-260 mV, while sspd's swung about zero.

**Cause.** The output XOR's complement was named `xn`, the replica's coupled node on the SN side. The inverter
driving it held that node near a rail, far from the 0.5 V re-bias.

**Fix.** The output nodes are `ox` and `oxn`. A check of the node names of the new devices against those of the
old netlist finds no other shared name than CKS0, CKS1, CMP, VDD, VSS and c1, which are meant.

**Shown by.** The same deck after the rename: the replica's samples swing about zero as sspd's do, and CMP rises
once every 50 ns, 0.31 ns after the sampling edge that follows the sample it answers.
