.subckt lockdet VDD VSS SP SN CKS0 CKS1 RST FLAG CMP

* REPLICA OF THE SSPD BANKS
* The devices and sizes below are sspd's, written out again so that lockdet stays a leaf cell; it is placed beside
* sspd on the same CKS0/CKS1 wires, so in lock it samples the same zero crossing.
XC1 SP xp cap_cmim w=11.5u l=11.5u                      ; sspd C1
XC2 SN xn cap_cmim w=11.5u l=11.5u                      ; sspd C2
XR1 xp cm VSS rhigh w=0.5u l=6.08u b=0            ; sspd R1
XR2 xn cm VSS rhigh w=0.5u l=6.08u b=0            ; sspd R2
XR3 VDD cm VSS rhigh w=0.5u l=27.7u b=0           ; sspd R3
XR4 cm VSS VSS rhigh w=0.5u l=9.17u b=0           ; sspd R4
XC3 cm VSS cap_cmim w=20u l=20u                   ; sspd C3
XM1 ck0b CKS0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=7.2u pd=7.2u      ; sspd M1-M4
XM2 ck0b CKS0 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u
XM3 ck1b CKS1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=7.2u pd=7.2u
XM4 ck1b CKS1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u
* replica bank A
XM5 xp CKS0 ha_p VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.2p ps=13.2u pd=8.6u      ; sspd M5-M11, D5, D9
XM7 xn VSS ha_p VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.2p ps=13.2u pd=8.6u
XM9 xn CKS0 ha_n VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.2p ps=13.2u pd=8.6u
XM11 xp VSS ha_n VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.2p ps=13.2u pd=8.6u
XD5 ha_p ck0b ha_p VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XD9 ha_n ck0b ha_n VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XC4 ha_p VSS cap_cmim w=2.6u l=2.6u               ; sspd C4, C5
XC5 ha_n VSS cap_cmim w=2.6u l=2.6u
* replica bank B
XM13 xp CKS1 hb_p VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.2p ps=13.2u pd=8.6u     ; sspd M13-M19, D13, D17
XM15 xn VSS hb_p VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.2p ps=13.2u pd=8.6u
XM17 xn CKS1 hb_n VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.2p ps=13.2u pd=8.6u
XM19 xp VSS hb_n VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.8p ad=1.2p ps=13.2u pd=8.6u
XD13 hb_p ck1b hb_p VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XD17 hb_n ck1b hb_n VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XC6 hb_p VSS cap_cmim w=2.6u l=2.6u               ; sspd C6, C7
XC7 hb_n VSS cap_cmim w=2.6u l=2.6u

* COMPARATOR BIAS
* V_OS = (I_os/2)(R_D + 2/gm) with I_os and the tails from (VDD - V_SG)/R_B, so V_OS follows a ratio of rhigh
* (the 2/gm share and the output inverter add about 0.03 V).
XR5 vb VSS VSS rhigh w=0.5u l=30u b=0             ; R_B 97 kohm: about 7 uA reference
XM21 vb vb VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u        ; mirror diode, wide for a low V_dsat

* COMPARATOR, PAIR A (reads bank A while CKS0 is low)
* Each bank has its own degenerated p pair, enabled while that bank holds; both are on in the non-overlap gap,
* when both banks hold, and each brings its own offset current so the threshold stays V_OS.
XM22 ta1 CKS0 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; enable switches, 5 mV drop
XM23 ta2 CKS0 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM24 ta3 CKS0 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM25 sa1 vb ta1 VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u      ; I_t a side, saturated with 0.1 V at ss
XM26 sa2 vb ta2 VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM27 dp vb ta3 VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u ; I_os 3 uA into the diode side: V_OS above the in-lock samples, below A_s at ss
XR6 sa1 sa2 VSS rhigh w=0.5u l=5u b=0             ; R_D 16.5 kohm: V_OS 60-100 mV at typ with the 3 uA I_os
XM28 dp ha_p sa1 VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u    ; input, about 5 fF of gate like the pump's
XM29 dn ha_n sa2 VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* COMPARATOR, PAIR B (reads bank B while CKS1 is low)
XM30 tb1 CKS1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM31 tb2 CKS1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM32 tb3 CKS1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM33 sb1 vb tb1 VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM34 sb2 vb tb2 VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM35 dp vb tb3 VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XR7 sb1 sb2 VSS rhigh w=0.5u l=5u b=0
XM36 dp hb_p sb1 VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XM37 dn hb_n sb2 VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* COMPARATOR LOAD AND OUTPUT
* dn rises when the held sample exceeds V_OS: the p pair then steers more than I_os towards dn.
XM38 dp dp VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u        ; mirror load
XM39 dn dp VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM40 c1 dn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u      ; restoring inverters, trip near 0.35 V
XM41 c1 dn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; p weak: dn tops out near 0.6 V
XM42 d1 c1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM43 d1 c1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* DECISION FLOPS
* Flop A takes bank A's decision as CKS1 falls and flop B bank B's as CKS0 falls, each before the other pair can move
* dn, so the non-overlap gap and a slow decision near the trip never reach CMP. Each flop takes d1 XOR the other flop
* and CMP is the XOR of both, so one flop changes a sample and CMP moves once at most, as the next sample is taken.
* The flops have their own clock complements, because ck0b and ck1b must carry exactly sspd's load.
XL1 lc0b CKS0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL2 lc0b CKS0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL3 lc1b CKS1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL4 lc1b CKS1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* flop A input, da = d1 XOR fb (complementary static XOR: one input moving gives one edge)
XL5 da d1 xa1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL6 xa1 fb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL7 da c1 xa2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL8 xa2 fbn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL9 da c1 xa3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL10 xa3 fb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL11 da d1 xa4 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL12 xa4 fbn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* flop A, transparent while CKS1 is high
XL13 da CKS1 ma VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL14 da lc1b ma VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL15 man ma VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL16 man ma VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL17 mak man VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL18 mak man VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL19 mak lc1b ma VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL20 mak CKS1 ma VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL21 man lc1b sa VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL22 man CKS1 sa VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL23 fa sa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL24 fa sa VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL25 fan fa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL26 fan fa VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL27 fan CKS1 sa VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL28 fan lc1b sa VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* flop B input, db = d1 XOR fa
XL29 db d1 xb1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL30 xb1 fa VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL31 db c1 xb2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL32 xb2 fan VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL33 db c1 xb3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL34 xb3 fa VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL35 db d1 xb4 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL36 xb4 fan VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* flop B, transparent while CKS0 is high
XL37 db CKS0 mb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL38 db lc0b mb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL39 mbn mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL40 mbn mb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL41 mbk mbn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL42 mbk mbn VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL43 mbk lc0b mb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL44 mbk CKS0 mb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL45 mbn lc0b sb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL46 mbn CKS0 sb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL47 fb sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL48 fb sb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL49 fbn fb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL50 fbn fb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL51 fbn CKS0 sb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL52 fbn lc0b sb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* output, ox = fa XOR fb, and CMP
XL53 ox fa xo1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL54 xo1 fb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL55 ox fan xo2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL56 xo2 fbn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL57 ox fan xo3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL58 xo3 fb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL59 ox fa xo4 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL60 xo4 fbn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XL61 oxn ox VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XL62 oxn ox VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL63 CMP oxn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XL64 CMP oxn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* COUNTER CLOCK, GATED BY THE FLAG
* g = CMP and not FLAG, so the chain stops at 16 and FLAG never falls again before RST.
XM44 g oxn gn VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM45 gn FLAG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM46 g oxn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XM47 g FLAG VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XM48 gb g VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XM49 gb g VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* TOGGLE CHAIN
* Static master-slave stages, each clocked by the previous stage's qb (a ripple up-counter). Reset forces the
* master's kb high and the slave's q low, so a stage whose clock is high during reset still comes out at 0.
XM52 rstb RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; reset complement for the master NANDs
XM53 rstb RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* stage 0, clocked by the gated CMP
XMC1 qb0 g ka0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; master input gate, minimum: the chain runs at 20 MHz at most
XMC2 qb0 gb ka0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC3 kb0 rstb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; reset NAND: kb = 1 while RST is high, so a transparent slave still reads q = 0
XMC4 kb0 ka0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC5 kb0 ka0 kn0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC6 kn0 rstb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC7 kf0 kb0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; master keeper inverter
XMC8 kf0 kb0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC9 kf0 gb ka0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; keeper gate, on while the clock is high
XMC10 kf0 g ka0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC11 kb0 gb ks0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slave input gate
XMC12 kb0 g ks0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC13 kt0 RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; reset NOR: q = 0 while RST is high
XMC14 q0 ks0 kt0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC15 q0 ks0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC16 q0 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC17 qb0 q0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; qb: keeper and the next stage's clock
XMC18 qb0 q0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC19 qb0 g ks0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slave keeper gate, on while the clock is low
XMC20 qb0 gb ks0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* stages 1 to 4 repeat stage 0's sizes
* stage 1, clocked by stage 0 falling
XMC21 qb1 qb0 ka1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC22 qb1 q0 ka1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC23 kb1 rstb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC24 kb1 ka1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC25 kb1 ka1 kn1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC26 kn1 rstb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC27 kf1 kb1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC28 kf1 kb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC29 kf1 q0 ka1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC30 kf1 qb0 ka1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC31 kb1 q0 ks1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC32 kb1 qb0 ks1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC33 kt1 RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC34 q1 ks1 kt1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC35 q1 ks1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC36 q1 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC37 qb1 q1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC38 qb1 q1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC39 qb1 qb0 ks1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC40 qb1 q0 ks1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* stage 2, clocked by stage 1 falling
XMC41 qb2 qb1 ka2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC42 qb2 q1 ka2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC43 kb2 rstb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC44 kb2 ka2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC45 kb2 ka2 kn2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC46 kn2 rstb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC47 kf2 kb2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC48 kf2 kb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC49 kf2 q1 ka2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC50 kf2 qb1 ka2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC51 kb2 q1 ks2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC52 kb2 qb1 ks2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC53 kt2 RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC54 q2 ks2 kt2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC55 q2 ks2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC56 q2 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC57 qb2 q2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC58 qb2 q2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC59 qb2 qb1 ks2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC60 qb2 q1 ks2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* stage 3, clocked by stage 2 falling
XMC61 qb3 qb2 ka3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC62 qb3 q2 ka3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC63 kb3 rstb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC64 kb3 ka3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC65 kb3 ka3 kn3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC66 kn3 rstb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC67 kf3 kb3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC68 kf3 kb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC69 kf3 q2 ka3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC70 kf3 qb2 ka3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC71 kb3 q2 ks3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC72 kb3 qb2 ks3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC73 kt3 RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC74 q3 ks3 kt3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC75 q3 ks3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC76 q3 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC77 qb3 q3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC78 qb3 q3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC79 qb3 qb2 ks3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC80 qb3 q2 ks3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* stage 4, clocked by stage 3 falling
XMC81 qb4 qb3 ka4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC82 qb4 q3 ka4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC83 kb4 rstb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC84 kb4 ka4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC85 kb4 ka4 kn4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC86 kn4 rstb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC87 kf4 kb4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC88 kf4 kb4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC89 kf4 q3 ka4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC90 kf4 qb3 ka4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC91 kb4 q3 ks4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC92 kb4 qb3 ks4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC93 kt4 RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC94 q4 ks4 kt4 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC95 q4 ks4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC96 q4 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC97 qb4 q4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC98 qb4 q4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC99 qb4 qb3 ks4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC100 qb4 q3 ks4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XM50 FLAG qb4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; FLAG buffer: 5 fF and the clock gate
XM51 FLAG qb4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* WIRE LOADS
C_w1 xp VSS 3f        ; 15 um Metal2, as in sspd
C_w2 xn VSS 3f
C_w3 ck0b VSS 3f
C_w4 ck1b VSS 3f
C_w5 ha_p VSS 1f      ; 5 um Metal2 to the comparator gate, as sspd's to the pump
C_w6 ha_n VSS 1f
C_w7 hb_p VSS 1f
C_w8 hb_n VSS 1f
C_w9 dn VSS 2f        ; 10 um Metal2
C_w10 dp VSS 2f       ; 10 um Metal2
C_w11 RST VSS 6f      ; 30 um Metal2 along the chain
C_w12 g VSS 1f        ; 5 um Metal1
C_w13 c1 VSS 2f       ; 10 um Metal1 to both flop inputs
C_w14 d1 VSS 2f
C_w15 fa VSS 2f       ; 10 um Metal1 to the other flop's input and the output
C_w16 fb VSS 2f
C_w17 lc0b VSS 1f     ; 5 um Metal1 along flop B's gates
C_w18 lc1b VSS 1f
.ends lockdet
