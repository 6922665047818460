.subckt sspd VDD VSS SP SN CKS0 CKS1 VA_P VA_N VB_P VB_N

* COUPLING AND RE-BIAS
* SP/SN sit at about 1.65 V on VREG's emitter followers. They are AC-coupled and re-biased to a quarter of VDD, where
* an n switch alone keeps 0.6 V of overdrive at the slow corner cold. Near mid-supply neither half of a transmission
* gate has 0.1 V there, and the tracking gain at 6.4 GHz would follow process and temperature.
* The rhigh lengths take the kit model's 1360 ohm a square over 0.42 um, its effective width at w = 0.5 um, and
* 160 ohm for each head.
XC1 SP xp cap_cmim w=11.5u l=11.5u                ; 200 fF: about 0.88 of the swing reaches xp with a tracking bank and the wires on it
XC2 SN xn cap_cmim w=11.5u l=11.5u                ; as C1
XR1 xp cm VSS rhigh w=0.5u l=6.08u b=0            ; 20 kohm: restores a bank's dumped charge with tau near 5 ns, corner 35 MHz
XR2 xn cm VSS rhigh w=0.5u l=6.08u b=0            ; as R1
XR3 VDD cm VSS rhigh w=0.5u l=27.7u b=0           ; 90 kohm over 30 kohm: cm = VDD/4, 10 uA from VDD
XR4 cm VSS VSS rhigh w=0.5u l=9.17u b=0           ; 30 kohm
XC3 cm VSS cap_cmim w=20u l=20u                   ; 600 fF: holds cm against the switches' kick

* LOCAL CLOCK COMPLEMENTS
* ck0b and ck1b drive the charge dummies, about 10 ps after CKS0 and CKS1.
XM1 ck0b CKS0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=7.2u pd=7.2u
XM2 ck0b CKS0 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u
XM3 ck1b CKS1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=7.2u pd=7.2u
XM4 ck1b CKS1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u

* BANK A: tracks while CKS0 is high
XM5 xp CKS0 VA_P VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.2p ps=13.2u pd=8.6u        ; 120-270 ohm at cm over the corners, tau 3-6 ps with the 22 fF hold node
XM7 xn VSS VA_P VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.2p ps=13.2u pd=8.6u        ; dummy, always off: cancels xp's feed-through
XM9 xn CKS0 VA_N VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.2p ps=13.2u pd=8.6u
XM11 xp VSS VA_N VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.2p ps=13.2u pd=8.6u       ; dummy
* Half-size dummies on the complement take up the switch's channel charge and overlap kick as it opens. Without them
* the held common mode would sit at 0.07 to 0.10 V.
XD5 VA_P ck0b VA_P VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XD9 VA_N ck0b VA_N VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XC4 VA_P VSS cap_cmim w=2.6u l=2.6u               ; C_s 10 fF: kT/C 0.9 mV differential, 4 mrad at A_s 0.21 V/rad
XC5 VA_N VSS cap_cmim w=2.6u l=2.6u

* BANK B: tracks while CKS1 is high, a copy of bank A
XM13 xp CKS1 VB_P VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.2p ps=13.2u pd=8.6u
XM15 xn VSS VB_P VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.2p ps=13.2u pd=8.6u
XM17 xn CKS1 VB_N VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.2p ps=13.2u pd=8.6u
XM19 xp VSS VB_N VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.2p ps=13.2u pd=8.6u
XD13 VB_P ck1b VB_P VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XD17 VB_N ck1b VB_N VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XC6 VB_P VSS cap_cmim w=2.6u l=2.6u
XC7 VB_N VSS cap_cmim w=2.6u l=2.6u

* WIRE LOADS
C_w1 xp VSS 3f        ; 15 um Metal2 from the coupling cap to both banks
C_w2 xn VSS 3f        ; 15 um Metal2
C_w3 ck0b VSS 3f      ; 15 um Metal2 along bank A's dummies
C_w4 ck1b VSS 3f      ; 15 um Metal2 along bank B's dummies
C_w5 VA_P VSS 1f      ; 5 um Metal2 to the pump's gate
C_w6 VA_N VSS 1f
C_w7 VB_P VSS 1f
C_w8 VB_N VSS 1f
.ends sspd
