.subckt sspd VDD VSS SP SN CKS0 CKS1 VA_P VA_N VB_P VB_N

* COUPLING AND RE-BIAS
* SP/SN sit at about 1.65 V on VREG's emitter followers. They are AC-coupled and re-biased to 0.5 V; the p half of
* each switch turns off last and lifts the held common mode to 0.51-0.60 V over the corners.
* The rhigh lengths take the kit model's 1360 ohm a square over 0.42 um, its effective width at w = 0.5 um, and
* 160 ohm for each head.
XC1 SP xp cap_cmim w=11.5u l=11.5u                ; 200 fF: about 0.85 of the swing reaches xp with a tracking bank and the wires on it
XC2 SN xn cap_cmim w=11.5u l=11.5u                ; as C1
XR1 xp cm VSS rhigh w=0.5u l=6.08u b=0            ; 20 kohm: restores a bank's dumped charge with tau near 5 ns, corner 35 MHz
XR2 xn cm VSS rhigh w=0.5u l=6.08u b=0            ; as R1
XR3 VDD cm VSS rhigh w=0.5u l=21.52u b=0          ; 70 kohm over 50 kohm: cm = 0.5 V, and the p switches lift the held common mode to about 0.6 V
XR4 cm VSS VSS rhigh w=0.5u l=15.34u b=0          ; 50 kohm, 10 uA from VDD
XC3 cm VSS cap_cmim w=20u l=20u                   ; 600 fF: holds cm against the switches' kick

* LOCAL SWITCH COMPLEMENTS
* The n gates take CKS0/CKS1 directly; the p gates take the local complement, about 10 ps later.
XM1 ck0b CKS0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=7.2u pd=7.2u      ; four 8 um p gates in 15 ps
XM2 ck0b CKS0 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u
XM3 ck1b CKS1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=7.2u pd=7.2u
XM4 ck1b CKS1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u

* BANK A: tracks while CKS0 is high
XM5 xp CKS0 VA_P VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u       ; TG with M6: about 500 ohm at 0.5 V, tau near 11 ps with the 22 fF hold node
XM6 xp ck0b VA_P VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u       ; 2x n for equal conduction
XM7 xn VSS VA_P VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u        ; dummy, always off: cancels xp's feed-through
XM8 xn VDD VA_P VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u
XM9 xn CKS0 VA_N VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM10 xn ck0b VA_N VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u
XM11 xp VSS VA_N VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u       ; dummy
XM12 xp VDD VA_N VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u
XC4 VA_P VSS cap_cmim w=2.6u l=2.6u               ; C_s 10 fF: kT/C 0.9 mV differential, 5 mrad at A_s 0.18 V/rad
XC5 VA_N VSS cap_cmim w=2.6u l=2.6u

* BANK B: tracks while CKS1 is high, a copy of bank A
XM13 xp CKS1 VB_P VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM14 xp ck1b VB_P VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u
XM15 xn VSS VB_P VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM16 xn VDD VB_P VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u
XM17 xn CKS1 VB_N VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM18 xn ck1b VB_N VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u
XM19 xp VSS VB_N VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM20 xp VDD VB_N VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u
XC6 VB_P VSS cap_cmim w=2.6u l=2.6u
XC7 VB_N VSS cap_cmim w=2.6u l=2.6u

* WIRE LOADS
C_w1 xp VSS 3f        ; 15 um Metal2 from the coupling cap to both banks
C_w2 xn VSS 3f        ; 15 um Metal2
C_w3 ck0b VSS 3f      ; 15 um Metal2 along bank A's p gates
C_w4 ck1b VSS 3f      ; 15 um Metal2 along bank B's p gates
C_w5 VA_P VSS 1f      ; 5 um Metal2 to the pump's gate
C_w6 VA_N VSS 1f
C_w7 VB_P VSS 1f
C_w8 VB_N VSS 1f
.ends sspd
