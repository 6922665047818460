.subckt ldo_bhv VDDH VDD VSS VBG EN VREG PG
Breg regi VSS V = 2.5
Rreg regi VREG 0.1
Bpg PG VSS V = V(VDD,VSS)
Iq VDDH VSS 0.3m
.ends ldo_bhv
