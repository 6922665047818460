.subckt cml2cmos_bhv VREG VDD VSS INP INN EN OUT
Cinp INP VSS 10f
Cinn INN VSS 10f
Rout OUT VSS 1k
Ren EN VSS 1G
.ends cml2cmos_bhv
