.subckt lvlup VDD VREG VSS A Y

* INPUT PHASES
XI0 AB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XI1 AB A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* LATCH
XN1 X A VSS VSS sg13_hv_nmos w=6u l=0.45u ng=3 as=2.4p ad=2.4p ps=14u pd=14u   ; 1.14 V of gate must overpower the PMOS
XN2 XB AB VSS VSS sg13_hv_nmos w=6u l=0.45u ng=3 as=2.4p ad=2.4p ps=14u pd=14u
XP1 X XB VREG VREG sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.48p ad=0.48p ps=3.2u pd=3.2u ; weak loads: pull-down wins at ss VDD
XP2 XB X VREG VREG sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.48p ad=0.48p ps=3.2u pd=3.2u
C_w1 X VSS 2f                                                                  ; 10 um Metal1
C_w2 XB VSS 2f

* OUTPUT
XO0 Y X VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u ; high threshold: answers early to the slow rise of X
XO1 Y X VREG VREG sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
C_w3 Y VSS 4f                                                                  ; 20 um Metal2

.ends lvlup
