.subckt vimon_bhv VREG VDD VSS VI EN LO HI
Blo LO VSS V = V(VDD,VSS)*(V(VI,VSS) < V(VREG,VSS) - 1.9)
Bhi HI VSS V = V(VDD,VSS)*(V(VI,VSS) > V(VREG,VSS) - 0.6)
Ren EN VSS 1G
.ends vimon_bhv
