* cml2cmos_bhv: idle stand-in of cml2cmos, same ports (EN low in SS mode: OUT low).
* Ports, in order: VREG VDD VSS INP INN EN OUT
.subckt cml2cmos_bhv VREG VDD VSS INP INN EN OUT
Cinp INP VSS 10f
Cinn INN VSS 10f
Rout OUT VSS 1k
Ren EN VSS 1G
.ends cml2cmos_bhv
