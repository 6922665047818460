.subckt pfd_bhv VDD VSS R V EN UP DN
Cr R VSS 3f
Cv V VSS 3f
Rup UP VSS 1k
Rdn DN VSS 1k
Ren EN VSS 1G
.ends pfd_bhv
