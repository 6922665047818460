.subckt fllpump_bhv VREG VDD VSS UP DN EN_FLL VI IB
Rup UP VSS 1G
Rdn DN VSS 1G
Ren EN_FLL VSS 1G
Rb IB VSS 18k
.ends fllpump_bhv
