.subckt vco_phase_bhv VREG VSS TP TN VP VI B2_H B1_H B0_H EN_H IBT
+ f_top=6.4e9 k_i=110e6 k_p=40e6 amp=0.45 itail=3m f_carrier=6.4e9
.param c_state=1p
* PHASE AGAINST THE CARRIER
* Only the phase offset from f_carrier is a state, so the frequency does not depend on the time step and the
* step is free to follow the transistor stages downstream.
Cphase phase VSS {c_state}
* VI and VP tune against VREG, as the varactors do against the tank's common mode. The phase starts to
* move at t = 0, so that the operating point finds the state at rest.
Bphase VSS phase I = time > 0 ? c_state*2*pi*(f_top - f_carrier + k_i*(V(VI,VREG) + 1.25) + k_p*(V(VP,VREG) + 1.25)) : 0
* TANK OUTPUTS AND SUPPLY LOAD
Bp tpi VREG V = amp/2*sin(2*pi*f_carrier*time + V(phase,VSS))
Bn tni VREG V = -amp/2*sin(2*pi*f_carrier*time + V(phase,VSS))
Rp tpi TP 20
Rn tni TN 20
Itail VREG VSS {itail}
Rb IBT VSS 18k
Rc VP VSS 1G
Ri VI VSS 1G
Re EN_H VSS 1G
.ends vco_phase_bhv
