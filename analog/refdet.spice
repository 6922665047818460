.subckt refdet VDD VSS CKR REF_LOST

* EDGE PULSE
* p is high for the three-inverter delay after each rising edge, so a clock stuck high or low clears nothing.
XM1 d1 CKR VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u      ; long l: about 100 ps a stage
XM2 d1 CKR VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XM3 d2 d1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XM4 d2 d1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XM5 d3 d2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XM6 d3 d2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XM7 pb CKR pm VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u      ; NAND of CKR and its delayed complement
XM8 pm d3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XM9 pb CKR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XM10 pb d3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XM11 p pb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XM12 p pb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u

* TIMER
* t ramps with tau = R1 C1 = 30 ns and trips the output near 0.55 VDD, about 24 ns after the last edge at typ;
* with CKR running it is cleared every 5 ns and never passes 0.2 VDD.
XR1 VDD t VSS rhigh w=0.5u l=55u b=0              ; 150 kohm
XC1 t VSS cap_cmim w=11.5u l=11.5u                ; 200 fF
XM13 t p VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u            ; clears 200 fF from 0.2 VDD well inside the pulse

* OUTPUT
XM14 u t VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u         ; long l: little crowbar current on the slow ramp
XM15 u t VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XM16 REF_LOST u VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM17 REF_LOST u VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* WIRE LOADS
C_w1 CKR VSS 2f       ; 10 um Metal2 inside the cell
C_w2 t VSS 1f         ; 5 um Metal1
C_w3 REF_LOST VSS 2f  ; 10 um Metal2 to the port
.ends refdet
