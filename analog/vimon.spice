.subckt vimon VREG VDD VSS VI EN LO HI

* THRESHOLDS
* The lengths use the kit model's 1478 ohm a square and 160 ohm of heads at w = 1 um. Its 1360 ohm a square holds
* for the effective width, 0.08 um narrower than drawn.
XRA VREG RH VSS rhigh w=1u l=44.1u b=0                                         ; 65.4 kohm: RH = 0.76 VREG = VREG - 0.6 V at 2.5 V
XRB RH RL VSS rhigh w=1u l=95.68u b=0                                          ; 141.6 kohm
XRC RL VSS VSS rhigh w=1u l=44.1u b=0                                          ; 65.4 kohm: RL = 0.24 VREG = VREG - 1.9 V, 9.2 uA in all
C_w1 RH VSS 4f                                                                 ; 20 um Metal1
C_w2 RL VSS 4f

* BIAS AND ENABLE
XIE0 ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIE1 ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XRB0 VREG NBI VSS rhigh w=0.5u l=132u b=0                                      ; 430 kohm: 3.8 uA reference from VREG
XMB0 NBI NBI VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XKB NBI ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; off: reference to ground, both tails off
XMB1 PBI NBI VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMB2 PBI PBI VREG VREG sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
C_w3 NBI VSS 4f
C_w4 PBI VSS 4f

* LO COMPARATOR: PMOS pair at 0.6 V
XTL SL PBI VREG VREG sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; 3.8 uA tail
XL1 DL1 VI SL SL sg13_hv_pmos w=8u l=1u ng=2 as=3.2p ad=3.2p ps=20u pd=20u    ; large pair: low offset, gain of 100 in one stage
XL2 OL RL SL SL sg13_hv_pmos w=8u l=1u ng=2 as=3.2p ad=3.2p ps=20u pd=20u
XL3 DL1 DL1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XL4 OL DL1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u  ; OL low when VI is below RL
XL5 ZL OL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u ; thick-oxide inverter on VDD takes the VREG swing
XL6 ZL OL VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
C_w5 OL VSS 3f

* HI COMPARATOR: NMOS pair at 1.9 V
XTH SH NBI VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u  ; 3.8 uA tail
XH1 OH RH SH VSS sg13_hv_nmos w=8u l=1u ng=2 as=3.2p ad=3.2p ps=20u pd=20u
XH2 DH2 VI SH VSS sg13_hv_nmos w=8u l=1u ng=2 as=3.2p ad=3.2p ps=20u pd=20u
XH3 DH2 DH2 VREG VREG sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XH4 OH DH2 VREG VREG sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; OH low (to SH, near 1.0 V) when VI is below RH
XH7 PH OH VREG VREG sg13_hv_pmos w=8u l=2u ng=1 as=3.2p ad=3.2p ps=17u pd=17u ; second stage: twice the load's current at balance
XH8 PH NBI VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u   ; against the 3.8 uA sink, so it trips at balance
XH5 ZH PH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XH6 ZH PH VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
C_w6 OH VSS 3f
C_w9 PH VSS 3f

* FLAGS, GATED BY EN
XNL0 LB ZL NL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNL1 NL EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNL2 LB ZL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNL3 LB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XOL0 LO LB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XOL1 LO LB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNH0 HB ZH NH VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNH1 NH EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNH2 HB ZH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNH3 HB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XOH0 HI HB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XOH1 HI HB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
C_w7 LO VSS 6f                                                                 ; 30 um Metal2 to the logic
C_w8 HI VSS 6f

.ends vimon
