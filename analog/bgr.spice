.subckt bgr VDDH VSS EN VBG IB0 IB1 IB2 IB3 IB4 IB5

* CORE
XMA A PB VDDH VDDH sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 25 uA unit; W/L 8 keeps Vsg near 1.2 V
XMB B PB VDDH VDDH sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 25 uA unit
XQ1 A A VSS VSS npn13G2 Nx=1                               ; unit emitter
XR1 B E2 VSS rppd w=2u l=16u b=0                           ; 2.1 kohm: kT/q ln 8 / R1 = 25 uA at 27 C
XQ2 E2 E2 VSS VSS npn13G2 Nx=8                             ; 8:1 emitter area
C_wa A VSS 4f                                              ; 20 um Metal1
C_wb B VSS 4f                                              ; 20 um Metal1

* ERROR AMPLIFIER
XMT TL PB VDDH VDDH sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 25 uA tail from the core mirror
XMI1 O1 A TL VDDH sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; input pair, inputs at VBE
XMI2 OA B TL VDDH sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; B on this side closes the net negative loop
XMN1 O1 O1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; mirror load
XMN2 OA O1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; mirror load
XCA OA VSS cap_cmim w=30u l=30u                            ; 1.35 pF dominant pole of the core loop
XMO PB OA VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; turns the amplifier output into mirror current
XMD PB PB VDDH VDDH sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; mirror diode, 25 uA
C_wpb PB VSS 20f                                           ; 100 um Metal2 along the mirror row
C_woa OA VSS 3f                                            ; 15 um Metal1

* START-UP
* MS1 pulls the mirror on while VBG is below the threshold of MS2, and is off in operation.
XMSU S VSS VDDH VDDH sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, about 2 uA
XMS2 S VBG VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; VBG up releases the start-up
XMS1 PB S VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; start-up kick, tens of uA
C_ws S VSS 2f                                              ; 10 um Metal1

* ENABLE
XMXU X VSS VDDH VDDH sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, X high when EN is low
XMXD X EN VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; EN at 1.14 V overrides the pull-up
XMOFF1 OA X VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; off: no mirror current
XMOFF2 S X VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; off: start-up held
C_wx X VSS 2f                                              ; 10 um Metal1

* VBG OUTPUT
XMV VBG PB VDDH VDDH sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 25 uA PTAT
XR2 VBG C3 VSS rppd w=2u l=94u b=0                         ; 12 kohm: PTAT drop that cancels the slope of 1.16 VBE
XRA C3 B3 VSS rhigh w=1u l=12u b=0                         ; VBE multiplier 1 + RA/RB = 1.16 lifts the
XRB B3 VSS VSS rhigh w=1u l=74u b=0                        ; 1.03 V zero-TC point of this HBT to 1.2 V
XQ3 C3 B3 VSS VSS npn13G2 Nx=1                             ; VBE at Q1's density
XCV VBG VSS cap_cmim w=40u l=40u                           ; 2.4 pF against supply and load kicks
C_wv VBG VSS 10f                                           ; 50 um Metal2 to the regulator

* BIAS OUTPUTS
XMIB0 IB0 PB VDDH VDDH sg13_hv_pmos w=30u l=2u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u ; 50 uA at 27 C, Vsd >= 1.3 V at 1.8 V out
XMIB1 IB1 PB VDDH VDDH sg13_hv_pmos w=30u l=2u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u ; 50 uA
XMIB2 IB2 PB VDDH VDDH sg13_hv_pmos w=30u l=2u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u ; 50 uA
XMIB3 IB3 PB VDDH VDDH sg13_hv_pmos w=30u l=2u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u ; 50 uA
XMIB4 IB4 PB VDDH VDDH sg13_hv_pmos w=30u l=2u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u ; 50 uA
XMIB5 IB5 PB VDDH VDDH sg13_hv_pmos w=30u l=2u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u ; 50 uA
C_wib0 IB0 VSS 40f                                         ; 200 um Metal3 to vco
C_wib1 IB1 VSS 40f                                         ; 200 um Metal3 to div2q
C_wib2 IB2 VSS 40f                                         ; 200 um Metal3 to spinebuf I
C_wib3 IB3 VSS 40f                                         ; 200 um Metal3 to spinebuf Q
C_wib4 IB4 VSS 40f                                         ; 200 um Metal3 to gmpump
C_wib5 IB5 VSS 40f                                         ; 200 um Metal3 to fllpump
.ends bgr
