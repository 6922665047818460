.subckt coil_pi A B CT SUB
* WINDINGS
L_a A n_a 0.4n   ; half winding: 0.8 nH differential with the other half
R_a n_a CT 1.52  ; metal loss, trimmed with the substrate branch to Q = 10 at 6.4 GHz
L_b B n_b 0.4n   ; half winding
R_b n_b CT 1.52  ; metal loss

* SUBSTRATE AND INTER-WINDING PARASITICS
C_ox_a A s_a 20f  ; oxide capacitance of half the spiral to the substrate
R_sub_a s_a SUB 300 ; substrate spreading resistance, returned through the SUB port
C_ox_b B s_b 20f  ; oxide capacitance, other half
R_sub_b s_b SUB 300 ; substrate spreading resistance
C_ab A B 6f       ; turn-to-turn capacitance
.ends coil_pi
