* vimon_bhv: behavioural stand-in of vimon, same ports: ideal window comparator at VREG-1.8 V and VREG-0.7 V.
* Ports, in order: VREG VDD VSS VI EN LO HI
.subckt vimon_bhv VREG VDD VSS VI EN LO HI
Blo LO VSS V = V(VDD,VSS)*(V(VI,VSS) < V(VREG,VSS) - 1.8)
Bhi HI VSS V = V(VDD,VSS)*(V(VI,VSS) > V(VREG,VSS) - 0.7)
Ren EN VSS 1G
.ends vimon_bhv
