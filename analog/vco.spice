.subckt vco VREG VSS TP TN VP VI B2_H B1_H B0_H EN_H IBT
* TANK COIL
X_coil TP TN VREG VSS coil_pi ; 0.8 nH, Q = 10; centre tap holds the tank at VREG, substrate to VSS

* CROSS-COUPLED PAIR
XQ1 TP BASEP E VSS npn13G2 Nx=4 ; 3 mA peaks in one device: 4 emitters keep it under the fT peak current
XQ2 TN BASEN E VSS npn13G2 Nx=4

* BASE COUPLING AND BIAS
* The bases are AC-coupled and biased 0.4 V under the collectors' DC level, so that the pair stays out of saturation
* on the largest swing: Vbc peaks at that offset plus (1 + k)/4 of the differential swing, k the coupling ratio.
XCBP BASEP TN cap_cmim w=14u l=14u           ; 0.3 pF: k = 0.9 against the base's bootstrapped input
XCBN BASEN TP cap_cmim w=14u l=14u
XRBP BIAS BASEP VSS rppd w=0.5u l=19.2u b=0  ; 10 kohm: 1.3 % of the tank's loss through the cap
XRBN BIAS BASEN VSS rppd w=0.5u l=19.2u b=0
XRBT VREG BIAS VSS rppd w=0.5u l=7.5u b=0    ; 4 kohm over 21 kohm: 0.84 VREG at 100 uA
XRBB BIAS VSS VSS rppd w=0.5u l=40.6u b=0    ; 3.4 kohm source: 55 mV at ss base current

* TAIL MIRROR, 50 uA x 60
XMD IBT IBT VSS VSS sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u           ; reference diode, one unit
XRF IBT BT VSS rppd w=0.5u l=48u b=0                                                        ; 25 kohm with 2 pF: 3 MHz pole on the mirror's noise
XCF BT VSS cap_cmim w=36u l=36u                                                             ; 2 pF filter cap
XMT E BT VSS VSS sg13_hv_nmos w=2u l=1u ng=2 m=60 as=0.68p ad=0.38p ps=5.36u pd=2.76u       ; 60 units: 3 mA; Vds 1.2 V keeps it saturated

* CAP BANK, 3 BITS, BINARY; A SET BIT LOWERS THE FREQUENCY
XC0P TP A0 cap_cmim w=6.3u l=6.3u                                                            ; 60 fF a side: one step, 85-115 MHz
XC0N TN Z0 cap_cmim w=6.3u l=6.3u
XS0 A0 B0_H Z0 VSS sg13_hv_nmos w=5u l=0.45u ng=5 m=8 as=1.1p ad=1.1p ps=8.2u pd=8.2u        ; 40 um: 43 ohm on, bit Q about 25; off, 15 fF under the cap
XD0P A0 B0_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; holds the switch at VSS when on
XD0N Z0 B0_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XU0P A0 B0_H VREG VREG sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; lifts the off switch to VREG: junctions reverse biased at full swing; short, so the bit settles in ns
XU0N Z0 B0_H VREG VREG sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XC1P TP A1 cap_cmim w=6.3u l=12.6u                                                             ; two LSB
XC1N TN Z1 cap_cmim w=6.3u l=12.6u
XS1 A1 B1_H Z1 VSS sg13_hv_nmos w=5u l=0.45u ng=5 m=16 as=1.1p ad=1.1p ps=8.2u pd=8.2u       ; scaled with the cap: same bit Q
XD1P A1 B1_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1N Z1 B1_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XU1P A1 B1_H VREG VREG sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; twice bit 0: the same settling on twice the switch
XU1N Z1 B1_H VREG VREG sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XC2P TP A2 cap_cmim w=12.6u l=12.6u                                                            ; four LSB
XC2N TN Z2 cap_cmim w=12.6u l=12.6u
XS2 A2 B2_H Z2 VSS sg13_hv_nmos w=5u l=0.45u ng=5 m=32 as=1.1p ad=1.1p ps=8.2u pd=8.2u
XD2P A2 B2_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD2N Z2 B2_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU2P A2 B2_H VREG VREG sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; four times bit 0: 1.4 ns against 300 fF, 2% of the tank loss when off
XU2N Z2 B2_H VREG VREG sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VARACTORS: INVERSION NMOS, GATE ON THE TANK, CHANNEL ON THE CONTROL
* One segment's C-V step is only 0.3 V wide, centred 0.95 V under its gate's DC level. Segments with their gates
* at VREG and, through coupling caps, at the taps T1 (VREG - 0.45 V) and T2 (VREG - 0.9 V) spread the step over
* VI 0.5-2.0 V. Small units in parallel: each device carries its own gate contact resistance (about 35 ohm),
* which would otherwise set the varactor's Q near 5.
XRT1 VREG T1 VSS rppd w=0.5u l=43u b=0                                                         ; 22.5 kohm: tap divider at 20 uA
XRT2 T1 T2 VSS rppd w=0.5u l=43u b=0                                                           ; 22.5 kohm
XRT3 T2 VSS VSS rppd w=0.5u l=153u b=0                                                         ; 80 kohm
XCT1 T1 VREG cap_cmim w=26u l=26u                                                              ; 1 pF: taps follow VREG at the loop's frequencies
XCT2 T2 VREG cap_cmim w=26u l=26u

XVI1P VI TP VI VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=12 as=0.68p ad=0.38p ps=5.36u pd=2.76u   ; integral, step at VI 1.55 V
XVI1N VI TN VI VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=12 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XCI2P TP GI2P cap_cmim w=14u l=14u                                                             ; 300 fF, 5x the segment: 83% of its tuning reaches the tank
XCI2N TN GI2N cap_cmim w=14u l=14u
XRI2P T1 GI2P VSS rppd w=0.5u l=38u b=0                                                        ; 20 kohm gate bias: 1% of the tank's loss
XRI2N T1 GI2N VSS rppd w=0.5u l=38u b=0
XVI2P VI GI2P VI VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=12 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; integral, step at VI 1.1 V
XVI2N VI GI2N VI VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=12 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XCI3P TP GI3P cap_cmim w=14u l=14u
XCI3N TN GI3N cap_cmim w=14u l=14u
XRI3P T2 GI3P VSS rppd w=0.5u l=38u b=0
XRI3N T2 GI3N VSS rppd w=0.5u l=38u b=0
XVI3P VI GI3P VI VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=12 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; integral, step at VI 0.65 V
XVI3N VI GI3N VI VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=12 as=0.68p ad=0.38p ps=5.36u pd=2.76u

XVP1P VP TP VP VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=3 as=0.68p ad=0.38p ps=5.36u pd=2.76u    ; proportional, step at VP 1.55 V
XVP1N VP TN VP VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=3 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XCP2P TP GP2P cap_cmim w=7.7u l=7.7u                                                           ; 90 fF, 6x the segment
XCP2N TN GP2N cap_cmim w=7.7u l=7.7u
XRP2P T1 GP2P VSS rppd w=0.5u l=38u b=0
XRP2N T1 GP2N VSS rppd w=0.5u l=38u b=0
XVP2P VP GP2P VP VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=3 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; proportional, step at VP 1.1 V: flat K_P around 1.25 V
XVP2N VP GP2N VP VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=3 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* FIXED CAPACITANCE: NMOS IN STRONG INVERSION (VGS = VREG)
* Fills the tank to 6.4 GHz with a MOS gate rather than cap_cmim, so the +-10% cap_cmim corner moves only the bank.
XFP VSS TP VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=214 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; 1.07 pF a side: band 3 gives 6.4 GHz at VI 1.25 V
XFN VSS TN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=214 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* WIRE LOADS
C_wtp TP VSS 10f ; 80 um TopMetal1, coil to core and bank
C_wtn TN VSS 10f
C_wtop TP VSS 4f ; 20 um Metal5 out to vcobuf and div2q
C_wton TN VSS 4f
C_we E VSS 4f    ; 25 um Metal2, pair emitters to tail
C_wbp BASEP VSS 3f ; 15 um Metal2, base to its coupling cap and bias resistor
C_wbn BASEN VSS 3f
C_wbias BIAS VSS 2f ; 10 um Metal1
C_wvi VI VSS 5f  ; 40 um Metal2 along the varactor row
C_wvp VP VSS 5f
C_wt1 T1 VSS 3f  ; 20 um Metal2 tap lines
C_wt2 T2 VSS 3f
C_wb0 B0_H VSS 2f ; 15 um Metal1 per bit
C_wb1 B1_H VSS 2f
C_wb2 B2_H VSS 3f
.ends vco
