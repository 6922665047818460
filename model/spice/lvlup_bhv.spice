.subckt lvlup_bhv VDD VREG VSS A Y
Bout yi VSS V = V(VREG,VSS)*(0.5 + 0.5*tanh((V(A,VSS) - vdd/2)/0.03))
Rout yi Y 200
.ends lvlup_bhv
