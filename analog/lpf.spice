.subckt lpf VREG VSS IP II VP VI VC BYP_H PRE_H

* PROPORTIONAL PATH
* The divider's Thevenin resistance is part of R_P: the proportional resistance is R_PS + R1||R2 = 7.43 kohm,
* all rppd. VB carries no decoupling cap, because one would add a lag to the proportional path near the loop's zero.
XR1 VREG VB VSS rppd w=1u l=30.6u b=0                                          ; 8 kohm, VB = VREG/2 = VREG - 1.25 V, 0.16 mA
XR2 VB VSS VSS rppd w=1u l=30.6u b=0                                           ; 8 kohm
XRPS IP VB VSS rppd w=2u l=26.2u b=0                                           ; 3.43 kohm, with R1||R2 makes R_P 7.43 kohm: f_c near 4.3 MHz at trim 01, ss above 3 MHz at vimon's top (note 117)
XCP IP VREG cap_cmim w=12.9u l=12.9u                                           ; 0.25 pF ripple cap: VP pole near 55 MHz with the P varactor and the pump
XRLP IP VP VSS rsil w=1u l=3u b=0                                              ; 20 ohm link to the P varactor line
C_w1 VB VSS 8f                                                                 ; 40 um Metal2
C_w2 VP VSS 20f                                                                ; 100 um Metal3 to the vco

* INTEGRAL PATH
XCI0 VC VREG cap_cmim w=75.8u l=75.8u                                          ; C_I, ten 8.6 pF plates: C_I + C2 scaled with R_P, so f_z stays 0.74 MHz
XCI1 VC VREG cap_cmim w=75.8u l=75.8u
XCI2 VC VREG cap_cmim w=75.8u l=75.8u
XCI3 VC VREG cap_cmim w=75.8u l=75.8u
XCI4 VC VREG cap_cmim w=75.8u l=75.8u
XCI5 VC VREG cap_cmim w=75.8u l=75.8u
XCI6 VC VREG cap_cmim w=75.8u l=75.8u
XCI7 VC VREG cap_cmim w=75.8u l=75.8u
XCI8 VC VREG cap_cmim w=75.8u l=75.8u
XCI9 VC VREG cap_cmim w=75.8u l=75.8u
XRLI II VC VSS rsil w=1u l=3u b=0                                              ; 20 ohm link from the pump
XRZ VC VI VSS rppd w=1u l=50u b=0                                              ; R_Z 13 kohm: helper zero 140 kHz with C_I, I R_Z 0.6 V at 45 uA
XC2 VI VREG cap_cmim w=57.7u l=57.7u                                           ; C2 5 pF = C_I/17: helper ripple pole 2.5 MHz
C_w3 VC VSS 28f                                                                ; 140 um Metal3 across the C_I array
C_w4 VI VSS 20f                                                                ; 100 um Metal3 to the vco

* BYPASS OF R_Z (SS MODE)
* Local inverters drive both switch gates and both dummies' from one sharpened copy of BYP_H, the PMOS gates a small
* gate after the NMOS gates, so that the overlap charge the VI side takes before the bypass conducts lasts a fraction
* of a nanosecond. lvlup's output stage alone takes some 10 ns over these gates at ss, and VI, with only C2 on it,
* then stands some 8 mV off until the other gate moves.
XIX0 BYPX BYP_H VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=3.2p ad=2.4p ps=17u pd=12u   ; sharpens lvlup's edge
XIX1 BYPX BYP_H VREG VREG sg13_hv_pmos w=16u l=0.45u ng=4 as=6.4p ad=4.8p ps=26u pd=19u
XIN0 BYPN BYPX VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 as=8p ad=8p ps=44u pd=44u       ; under 0.5 ns into the NMOS gates' 1.1 pF
XIN1 BYPN BYPX VREG VREG sg13_hv_pmos w=40u l=0.45u ng=8 as=16p ad=16p ps=88u pd=88u
XIY0 BYPY BYPX VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=3.2p ad=2.4p ps=17u pd=12u
XIY1 BYPY BYPX VREG VREG sg13_hv_pmos w=16u l=0.45u ng=4 as=6.4p ad=4.8p ps=26u pd=19u
XIB0 BYPB BYPY VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 as=8p ad=8p ps=44u pd=44u       ; the PMOS gates, a small gate later
XIB1 BYPB BYPY VREG VREG sg13_hv_pmos w=40u l=0.45u ng=8 as=16p ad=16p ps=88u pd=88u
XSBN VC BYPN VI VSS sg13_hv_nmos w=160u l=0.45u ng=32 as=64p ad=64p ps=340u pd=340u ; under 70 ohm over 0.5-2.0 V with the PMOS
XSBP VC BYPB VI VREG sg13_hv_pmos w=320u l=0.45u ng=64 as=128p ad=128p ps=680u pd=680u ; G_I R_on K_I stays under 6% of the P path
* Half-size dummies on either side, each driven by the opposite phase, take back the channel and overlap charge that
* the switches draw from VC and VI. Each type cancels its own, so the sum holds over VC and the corners, and each
* side keeps its own when the bypass opens, where VI has only C2.
XDNC VC BYPB VC VSS sg13_hv_nmos w=80u l=0.45u ng=16 as=32p ad=32p ps=170u pd=170u
XDNI VI BYPB VI VSS sg13_hv_nmos w=80u l=0.45u ng=16 as=32p ad=32p ps=170u pd=170u
XDPC VC BYPN VC VREG sg13_hv_pmos w=160u l=0.45u ng=32 as=64p ad=64p ps=340u pd=340u
XDPI VI BYPN VI VREG sg13_hv_pmos w=160u l=0.45u ng=32 as=64p ad=64p ps=340u pd=340u
C_w5 BYPB VSS 10f                                                              ; 50 um Metal2 along both PMOS arrays
C_w6 BYPN VSS 10f                                                              ; 50 um Metal2 along both NMOS arrays
C_w7 BYPX VSS 2f
C_w8 BYPY VSS 2f

* PRESET TO VB
XSPC VC PRE_H VB VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=4p ad=4p ps=24u pd=24u ; VB sits 1.25 V below the gate: NMOS alone passes it
XSPI VI PRE_H VB VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

.ends lpf
