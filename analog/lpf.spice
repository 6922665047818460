.subckt lpf VREG VSS IP II VP VI VC BYP_H PRE_H

* PROPORTIONAL PATH
* The divider's Thevenin resistance is part of R_P: the proportional resistance is R_PS + R1||R2 = 6.46 kohm,
* all rppd. VB carries no decoupling cap, because one would add a lag to the proportional path near the loop's zero.
XR1 VREG VB VSS rppd w=1u l=30.6u b=0                                          ; 8 kohm, VB = VREG/2 = VREG - 1.25 V, 0.16 mA
XR2 VB VSS VSS rppd w=1u l=30.6u b=0                                           ; 8 kohm
XRPS IP VB VSS rppd w=2u l=18.8u b=0                                           ; 2.46 kohm, with R1||R2 makes R_P 6.46 kohm: f_c near 3.7 MHz at the operating trim 01 (failure notes 09, 82)
XCP IP VREG cap_cmim w=12.9u l=12.9u                                           ; 0.25 pF ripple cap: 34 MHz pole with 0.3 pF varactor and the pump
XRLP IP VP VSS rsil w=1u l=3u b=0                                              ; 20 ohm link to the P varactor line
C_w1 VB VSS 8f                                                                 ; 40 um Metal2
C_w2 VP VSS 20f                                                                ; 100 um Metal3 to the vco

* INTEGRAL PATH
XCI0 VC VREG cap_cmim w=81.65u l=81.65u                                        ; C_I, ten 10 pF plates: f_z 0.74 MHz with G_I 62 uA/V, K_I 160 MHz/V
XCI1 VC VREG cap_cmim w=81.65u l=81.65u
XCI2 VC VREG cap_cmim w=81.65u l=81.65u
XCI3 VC VREG cap_cmim w=81.65u l=81.65u
XCI4 VC VREG cap_cmim w=81.65u l=81.65u
XCI5 VC VREG cap_cmim w=81.65u l=81.65u
XCI6 VC VREG cap_cmim w=81.65u l=81.65u
XCI7 VC VREG cap_cmim w=81.65u l=81.65u
XCI8 VC VREG cap_cmim w=81.65u l=81.65u
XCI9 VC VREG cap_cmim w=81.65u l=81.65u
XRLI II VC VSS rsil w=1u l=3u b=0                                              ; 20 ohm link from the pump
XRZ VC VI VSS rppd w=1u l=50u b=0                                              ; R_Z 13 kohm: helper zero 120 kHz with C_I, I R_Z 0.6 V at 45 uA
XC2 VI VREG cap_cmim w=57.7u l=57.7u                                           ; C2 5 pF = C_I/20: helper ripple pole 2.4 MHz
C_w3 VC VSS 30f                                                                ; 150 um Metal3 across the C_I array
C_w4 VI VSS 20f                                                                ; 100 um Metal3 to the vco

* BYPASS OF R_Z (SS MODE)
XIB0 BYPB BYP_H VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XIB1 BYPB BYP_H VREG VREG sg13_hv_pmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XSBN VC BYP_H VI VSS sg13_hv_nmos w=160u l=0.45u ng=32 as=64p ad=64p ps=340u pd=340u ; under 70 ohm over 0.5-2.0 V with the PMOS
XSBP VC BYPB VI VREG sg13_hv_pmos w=320u l=0.45u ng=64 as=128p ad=128p ps=680u pd=680u ; G_I R_on K_I stays under 6% of the P path
C_w5 BYPB VSS 4f                                                               ; 20 um Metal1

* PRESET TO VB
XSPC VC PRE_H VB VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=4p ad=4p ps=24u pd=24u ; VB sits 1.25 V below the gate: NMOS alone passes it
XSPI VI PRE_H VB VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

.ends lpf
