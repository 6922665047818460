.subckt vco_bhv VREG VSS TP TN VP VI B2_H B1_H B0_H EN_H IBT
+ f_top=6.7e9 band_step=100e6 k_i=110e6 k_p=40e6 amp=0.45 itail=3m
.param c_state=1p rate=2e9
* CODE AND FREQUENCY
Bcode code VSS V = 4*(V(B2_H,VSS) > 1.25) + 2*(V(B1_H,VSS) > 1.25) + (V(B0_H,VSS) > 1.25)
Bomega omega VSS V = 2*pi*(f_top - band_step*V(code,VSS) + k_i*(V(VI,VSS) - 1.25) + k_p*(V(VP,VSS) - 1.25)) / 1e10
* STATE PAIR
Cx x VSS {c_state}
Cy y VSS {c_state}
Bx VSS x I = c_state*(-1e10*V(omega,VSS)*V(y,VSS) + rate*(1 - V(x,VSS)**2 - V(y,VSS)**2)*V(x,VSS)) + (time < 5p ? 1m : 0)
By VSS y I = c_state*(1e10*V(omega,VSS)*V(x,VSS) + rate*(1 - V(x,VSS)**2 - V(y,VSS)**2)*V(y,VSS))
* TANK OUTPUTS AND SUPPLY LOAD
Ep tpi VREG x VSS {amp/2}
En tni VREG x VSS {-amp/2}
Rp tpi TP 20
Rn tni TN 20
Itail VREG VSS {itail}
Rb IBT VSS 18k
Rc VP VSS 1G
Ri VI VSS 1G
Re EN_H VSS 1G
.ends vco_bhv
