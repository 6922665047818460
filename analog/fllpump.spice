.subckt fllpump VREG VDD VSS UP DN EN_FLL VI IB

* BIAS AND ENABLE
XMB0 IB IB VSS VSS sg13_hv_nmos w=10u l=2u ng=5 as=4p ad=4p ps=28u pd=28u      ; 50 uA diode from bgr, 2 um units
C_w0 IB VSS 20f                                                                 ; 200 um Metal2 from bgr
XIE0 ENB EN_FLL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIE1 ENB EN_FLL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGN IB EN_FLL NB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; sources follow IB only while enabled
XGP IB ENB NB VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGK NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; off: every source's gate to ground
XIU0 UPB UP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIU1 UPB UP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XID0 DNB DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XID1 DNB DN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
C_w1 NB VSS 6f                                                                 ; 30 um Metal2

* DOWN: 45 uA sink steered between VI and VREG
XSD TD NB VSS VSS sg13_hv_nmos w=9u l=2u ng=3 as=3.6p ad=3.6p ps=24u pd=24u    ; 9/10 of IB
XDN VI DN TD VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.6p ad=1.6p ps=9.6u pd=9.6u ; steering pair: the sink never leaves saturation
XDD VREG DNB TD VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.6p ad=1.6p ps=9.6u pd=9.6u
C_w2 TD VSS 3f

* UP: 45 uA steered into a PMOS mirror that a 5 uA keep-alive holds near threshold
XSU TU NB VSS VSS sg13_hv_nmos w=9u l=2u ng=3 as=3.6p ad=3.6p ps=24u pd=24u    ; 9/10 of IB
XUN PU UP TU VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.6p ad=1.6p ps=9.6u pd=9.6u
XUD VREG UPB TU VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.6p ad=1.6p ps=9.6u pd=9.6u
XKP PU NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u   ; keep-alive 5 uA: the mirror answers a 150 ps pulse
XPD PU PU VREG VREG sg13_hv_pmos w=24u l=1u ng=6 as=9.6p ad=9.6p ps=60u pd=60u  ; 1:1, 0.4 V left at VI = 2.0 V
XPO VI PU VREG VREG sg13_hv_pmos w=24u l=1u ng=6 as=9.6p ad=9.6p ps=60u pd=60u
XKV VI NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u   ; takes the keep-alive's copy back out of VI
C_w3 PU VSS 4f                                                                 ; 20 um Metal2
C_w4 VI VSS 10f                                                                ; 50 um Metal3 to lpf

.ends fllpump
