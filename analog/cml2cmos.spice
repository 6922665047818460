.subckt cml2cmos VREG VDD VSS INP INN EN OUT

* INPUT COUPLING, BOTH SIDES ALIKE
XCCP INP AP cap_cmim w=11.5u l=11.5u             ; 200 fF: 97% of the swing reaches the gate at 0.8 GHz
XCCN INN AN cap_cmim w=11.5u l=11.5u             ; same load on INN as on INP
XRFP BP AP VSS rhigh w=0.5u l=30u b=0            ; 100 kohm: biases the inverter at its own trip point, corner near 15 MHz
XRFN BN AN VSS rhigh w=0.5u l=30u b=0

* SELF-BIASED GAIN STAGES
XMP1 BP AP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gain about 6, so 0.3 V pp in clips at the rails
XMN1 BP AP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 BN AN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dummy side, keeps the two CML lines equally loaded
XMN2 BN AN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 CP BP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same ratio as the first stage: the same trip point, so duty stays near 50%
XMN3 CP BP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 CN BN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4 CN BN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ENABLE GATE, NAND AND INVERTER
XMP5 G CP VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP6 G EN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN5 G CP A5 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; stacked, 1.5 um to match the single PMOS
XMN6 A5 EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP7 OUT G VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives tspcdiv4's clock and wire, 15 fF
XMN7 OUT G VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* WIRE LOADS
C_winp INP VSS 6f                                ; 30 um Metal2 from div2h
C_winn INN VSS 6f
C_wap AP VSS 1f
C_wan AN VSS 1f
C_wcn CN VSS 1f                                  ; dummy end, 5 um Metal1
C_wen EN VSS 10f                                 ; 50 um Metal2 from the logic
C_wout OUT VSS 4f                                ; 20 um Metal2 to tspcdiv4
.ends cml2cmos
