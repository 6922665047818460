.subckt ldo VDDH VDD VSS VBG EN VREG PG

* BIAS
XMPB PB PB VDDH VDDH sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 10 uA reference diode
XRB PB RE VSS rhigh w=1u l=170u b=0                                                     ; 230 kohm: (VDDH - Vsg)/R = 10 uA
XMEN RE EN VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; EN low starves every branch
XMPN NB PB VDDH VDDH sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 10 uA to the sink diode
XMNB NB NB VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; sink diode
XMPNC NC PB VDDH VDDH sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 10 uA to the cascode diode
XMNC NC NC VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; W/L 1/4 puts the sinks 0.25 V into saturation
XMNPC PC NB VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; 10 uA from the cascode diode
XMPC PC PC VDDH VDDH sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; W/L 1 leaves 0.13 V of margin on the loads
C_wpb PB VSS 10f                                                                        ; 50 um Metal2
C_wnb NB VSS 6f                                                                         ; 30 um Metal2
C_wnc NC VSS 6f                                                                         ; 30 um Metal2
C_wpc PC VSS 6f                                                                         ; 30 um Metal2

* BIAS DECOUPLING
* RB sets every bias current from VDDH, so the lines carry 8 to 23 % of the input ripple below their diodes' poles.
* Each line is decoupled to the rail its devices are referred to, the top plate on the line.
XCPB PB VDDH cap_cmim w=36.5u l=36.5u                                                   ; 2 pF: tail and PG tail Vsg
XCPC PC VDDH cap_cmim w=36.5u l=36.5u                                                   ; 2 pF: load cascodes' Vsg
XCNB NB VSS cap_cmim w=36.5u l=36.5u                                                    ; 2 pF: fold sinks' Vgs
XCNC NC VSS cap_cmim w=82u l=82u                                                        ; 10 pF: the 16 uS cascode diode is the slowest line

* REFERENCE FILTER
* While PG is low, CO is high and MSW shorts RF, so CF charges with VBG and VREG follows the bandgap's start, not the
* filter's 1 us (2 us at ss and -40 C). From PG on, the filter holds VBGF at VBG's DC value.
XRF VBG VBGF VSS rhigh w=1u l=74u b=0                                                   ; 100 kohm
XCF VBGF VSS cap_cmim w=82u l=82u                                                       ; 10 pF: 160 kHz pole on bandgap ripple and noise
XMSW VBG CO VBGF VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 3 to 9 kohm on, CO near 2.4 V: CF follows within 0.1 us
C_wf VBGF VSS 6f                                                                        ; 30 um Metal2

* ERROR AMPLIFIER
XMT TL PB VDDH VDDH sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; 40 uA tail
XM1 D3 FB TL VDDH sg13_hv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u      ; feedback input, mirror side
XM2 D4 VBGF TL VDDH sg13_hv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u    ; reference input, output side
XM3 D3 NB VSS VSS sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u    ; 80 uA fold sink
XM4 D4 NB VSS VSS sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u    ; 80 uA fold sink
XM5 D9 NC D3 VSS sg13_hv_nmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u        ; 60 uA cascode: 3x the gm, so the fold pole gm/Cc sits higher
XM6 GATE NC D4 VSS sg13_hv_nmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u      ; 60 uA cascode, carries the inner loop's current
XM7 S9 D9 VDDH VDDH sg13_hv_pmos w=80u l=1u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u  ; wide-swing mirror load; the load
XM8 S10 D9 VDDH VDDH sg13_hv_pmos w=80u l=1u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u ; referred to VDDH lets GATE follow VDDH
XM9 D9 PC S9 VDDH sg13_hv_pmos w=80u l=1u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u    ; load cascode, 60 uA at the 20 uA density of PC
XM10 GATE PC S10 VDDH sg13_hv_pmos w=80u l=1u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u ; load cascode
C_wd3 D3 VSS 6f                                                                         ; 30 um Metal1
C_wd4 D4 VSS 6f                                                                         ; 30 um Metal1
C_wd9 D9 VSS 4f                                                                         ; 20 um Metal1

* COMPENSATION
* Cc feeds the fold node, not the gate, so the gate keeps tracking VDDH at high frequency and there is no
* right-half-plane zero. It must exceed the pass gate's 5 pF for the inner loop to split the poles at no load.
XCC VREG D4 cap_cmim w=94u l=94u                                                        ; 13 pF: 0.5-1 MHz crossing, PM 66 deg at 0 mA with 400 pF out

* PASS DEVICE
XMP VREG GATE VDDH VDDH sg13_hv_pmos w=4000u l=0.45u ng=400 as=763p ad=760p ps=4173u pd=4152u ; Vsd - Vdsat = 0.25 V at 17 mA, 0.56 V, ss 125 C
C_wg GATE VSS 40f                                                                       ; 200 um Metal2 along the pass array
C_wv VREG VSS 150f                                                                      ; 450 um Metal4 output bus along the capacitor array

* OUTPUT CAPACITOR
XCO1 VREG VSS cap_cmim w=183u l=183u                                                    ; 8 x 50 pF: the ripple shunt that sets
XCO2 VREG VSS cap_cmim w=183u l=183u                                                    ; 50 MHz (21 dB at ss); more lowers the
XCO3 VREG VSS cap_cmim w=183u l=183u                                                    ; no-load output pole under the crossing
XCO4 VREG VSS cap_cmim w=183u l=183u
XCO5 VREG VSS cap_cmim w=183u l=183u
XCO6 VREG VSS cap_cmim w=183u l=183u
XCO7 VREG VSS cap_cmim w=183u l=183u
XCO8 VREG VSS cap_cmim w=183u l=183u

* FEEDBACK DIVIDER
XRD1 VREG PGT VSS rppd w=1u l=89.5u b=0                                                 ; 50 kohm total, 50 uA of minimum load
XRD2 PGT FB VSS rppd w=1u l=10u b=0                                                     ; PGT = VBG at 90% of 2.5 V
XRD3 FB VSS VSS rppd w=1u l=92u b=0                                                     ; FB = VBG at 2.5 V
C_wfb FB VSS 4f                                                                         ; 20 um Metal1
C_wpt PGT VSS 4f                                                                        ; 20 um Metal1

* POWER GOOD
XMPT TP PB VDDH VDDH sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 10 uA comparator tail
XMC1 CO PGT TP VDDH sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; PGT above VBG pulls CO low
* The comparator takes VBG ahead of the reference filter; until PG the two are one node through MSW, which CO drives.
XMC2 CD VBG TP VDDH sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC3 CD CD VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC4 CO CD VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The pull-up is fed through MGS from VREG's gate, so PG stays low while VDDH is absent and VDD is up.
XMGS GS VREG VDD VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; passes VDD only once VREG is up
XMGP PG CO GS VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; VDD-level output inverter; CO
XMGN PG CO VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; swings to VDDH, hv gates take it
XMGK PG VDD VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak keeper holds PG low when both are off
C_wpg PG VSS 10f                                                                        ; 50 um Metal2 to the logic

* ENABLE
XMXU ENX VSS VDDH VDDH sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, ENX high when EN is low
XMXD ENX EN ENS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; EN at 1.14 V overrides the pull-up
* The pass gate is also held at VDDH until NC is up. NC's capacitor brings the cascodes up after the input ramp, and
* with them off the gate floats below VDDH, VREG runs ahead of the reference and PG pulses high.
XMXS ENS NC VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; releases near NC = 0.7 V
XMIP ENY ENX VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN ENY ENX VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF GATE ENY VDDH VDDH sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; off: pass gate to VDDH
XMCOFF CO ENY VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; off: PG low
C_wen ENX VSS 2f                                                                        ; 10 um Metal1
.ends ldo
