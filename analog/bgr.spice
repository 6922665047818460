.subckt bgr VDDH VSS EN VBG IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7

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

* CML BIAS: VBG ACROSS A STRING OF CML LOAD UNITS
* The CML tails take VBG/R_ref, and R_ref is 40 series units of div2q's own load (w=2u l=2.1u, each with its own
* heads), so the ratio of every CML load to R_ref holds over sheet resistance, head resistance and temperature, and
* each swing is a fixed fraction of VBG.
XMGB NB PB VDDH VDDH sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; half a core unit: 12.5 uA PTAT for the amplifier
XMGN NB NB VSS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMGT GT NB VSS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u   ; amplifier tail; wide, so it stays saturated under the pair at ss
XMG1 G1 VBG GT VSS sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u     ; NMOS pair: inputs at 1.2 V, GO near 2.4 V
XMG2 GO VR GT VSS sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u      ; R_ref's top on the output side, so the follower closes a negative loop
XMG3 G1 G1 VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMG4 GO G1 VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCG GO VSS cap_cmim w=20u l=20u                            ; 0.6 pF sets the one pole: loop crossing 12-18 MHz, PM 84 deg
XMF PC GO VR VSS sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u    ; follower, its source pole near 0.5 GHz; low Vov for the 0.6 V left at ss
XMPC PC PC VDDH VDDH sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; mirror diode, outside the loop: 97 uA at typ
XMOFF3 GO X VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; off: no CML current
* While the core is still off the amplifier has no tail and GO no path at all, so the start-up signal holds GO low
* until VBG is up. The loop then starts by itself: with VR at 0 and VBG up, the pair drives GO high.
XMSG GO S VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
C_wpc PC VSS 20f                                           ; 100 um Metal2 along the CML mirror row
C_wvr VR VSS 10f                                           ; 50 um Metal1 over the string
C_wgo GO VSS 3f                                            ; 15 um Metal1

* R_REF, 40 UNITS OF 307 OHM
XRR1 VR R1 VSS rppd w=2u l=2.1u b=0
XRR2 R1 R2 VSS rppd w=2u l=2.1u b=0
XRR3 R2 R3 VSS rppd w=2u l=2.1u b=0
XRR4 R3 R4 VSS rppd w=2u l=2.1u b=0
XRR5 R4 R5 VSS rppd w=2u l=2.1u b=0
XRR6 R5 R6 VSS rppd w=2u l=2.1u b=0
XRR7 R6 R7 VSS rppd w=2u l=2.1u b=0
XRR8 R7 R8 VSS rppd w=2u l=2.1u b=0
XRR9 R8 R9 VSS rppd w=2u l=2.1u b=0
XRR10 R9 R10 VSS rppd w=2u l=2.1u b=0
XRR11 R10 R11 VSS rppd w=2u l=2.1u b=0
XRR12 R11 R12 VSS rppd w=2u l=2.1u b=0
XRR13 R12 R13 VSS rppd w=2u l=2.1u b=0
XRR14 R13 R14 VSS rppd w=2u l=2.1u b=0
XRR15 R14 R15 VSS rppd w=2u l=2.1u b=0
XRR16 R15 R16 VSS rppd w=2u l=2.1u b=0
XRR17 R16 R17 VSS rppd w=2u l=2.1u b=0
XRR18 R17 R18 VSS rppd w=2u l=2.1u b=0
XRR19 R18 R19 VSS rppd w=2u l=2.1u b=0
XRR20 R19 R20 VSS rppd w=2u l=2.1u b=0
XRR21 R20 R21 VSS rppd w=2u l=2.1u b=0
XRR22 R21 R22 VSS rppd w=2u l=2.1u b=0
XRR23 R22 R23 VSS rppd w=2u l=2.1u b=0
XRR24 R23 R24 VSS rppd w=2u l=2.1u b=0
XRR25 R24 R25 VSS rppd w=2u l=2.1u b=0
XRR26 R25 R26 VSS rppd w=2u l=2.1u b=0
XRR27 R26 R27 VSS rppd w=2u l=2.1u b=0
XRR28 R27 R28 VSS rppd w=2u l=2.1u b=0
XRR29 R28 R29 VSS rppd w=2u l=2.1u b=0
XRR30 R29 R30 VSS rppd w=2u l=2.1u b=0
XRR31 R30 R31 VSS rppd w=2u l=2.1u b=0
XRR32 R31 R32 VSS rppd w=2u l=2.1u b=0
XRR33 R32 R33 VSS rppd w=2u l=2.1u b=0
XRR34 R33 R34 VSS rppd w=2u l=2.1u b=0
XRR35 R34 R35 VSS rppd w=2u l=2.1u b=0
XRR36 R35 R36 VSS rppd w=2u l=2.1u b=0
XRR37 R36 R37 VSS rppd w=2u l=2.1u b=0
XRR38 R37 R38 VSS rppd w=2u l=2.1u b=0
XRR39 R38 R39 VSS rppd w=2u l=2.1u b=0
XRR40 R39 VSS VSS rppd w=2u l=2.1u b=0

* PTAT OUTPUTS: PUMPS
XMIB4 IB4 PB VDDH VDDH sg13_hv_pmos w=30u l=2u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u ; 50 uA
XMIB5 IB5 PB VDDH VDDH sg13_hv_pmos w=30u l=2u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u ; 50 uA
C_wib4 IB4 VSS 40f                                         ; 200 um Metal3 to gmpump
C_wib5 IB5 VSS 40f                                         ; 200 um Metal3 to fllpump

* CML OUTPUTS
* The mirror diode must never run dry: with the follower off, PC has almost no conductance and one Newton step can
* throw it volts away, which the five outputs turn into large currents in the CML tails, and the whole top then
* finds no operating point. A branch of its own, running whenever EN is high whether or not the core has started,
* keeps 10 uA in the diode (XMKS), and a copy fed into VR (XMKI) takes as much off the follower, so the diode still
* carries VBG/R_ref.
XMKP KP KP VDDH VDDH sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMKE KE X KP VDDH sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; off while EN is low
XRKB KE NK VSS rhigh w=0.5u l=40u b=0                      ; some 130 kohm: 10 uA through both diodes
XMKD NK NK VSS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMKS PC NK VSS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; keeps the diode on
XMKI VR KP VDDH VDDH sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; the same into R_ref, off the follower
C_wkp KP VSS 2f                                            ; 10 um Metal1
C_wnk NK VSS 2f                                            ; 10 um Metal1
* The vco's tail takes a CML unit, not a PTAT one: the tank's swing is the tail current times a loss that is mostly the
* coil's, and a PTAT tail would move it 1.6 times from -40 to 125 C.
XMIB0 IB0 PC VDDH VDDH sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 49 uA at typ, the same swing as before
C_wib0 IB0 VSS 40f                                         ; 200 um Metal3 to vco
XMIB1 IB1 PC VDDH VDDH sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; half the diode: 49 uA at typ
XMIB2 IB2 PC VDDH VDDH sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMIB3 IB3 PC VDDH VDDH sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMIB6 IB6 PC VDDH VDDH sg13_hv_pmos w=14.4u l=2u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u ; 45 uA: keeps the second div2h under 1 mA at ff
XMIB7 IB7 PC VDDH VDDH sg13_hv_pmos w=14.4u l=2u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u
C_wib1 IB1 VSS 40f                                         ; 200 um Metal3 to div2q
C_wib2 IB2 VSS 40f                                         ; 200 um Metal3 to spinebuf I
C_wib3 IB3 VSS 40f                                         ; 200 um Metal3 to spinebuf Q
C_wib6 IB6 VSS 40f                                         ; 200 um Metal3 to the first div2h
C_wib7 IB7 VSS 40f                                         ; 200 um Metal3 to the second div2h
.ends bgr
