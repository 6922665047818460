.subckt tspc2_bhv VDD VSS CK RST OUT
Cck CK VSS 3f
Rout OUT VSS 1k
Rrst RST VSS 1G
.ends tspc2_bhv
