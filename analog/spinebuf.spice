.subckt spinebuf VREG VSS INP INN OUTP OUTN IBS

* BIAS
XMB IBS IBS VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 50 uA reference diode, the div2q unit

* PRE-DRIVER
XMT1 T1 IBS VSS VSS sg13_hv_nmos w=48u l=1u ng=12 as=8.16p ad=8.16p ps=52u pd=52u ; 12 units: 0.6 mA
XQ1 PN INP T1 VSS npn13G2 Nx=1                 ; small input pair: div2q's outputs see one base a side
XQ2 PP INN T1 VSS npn13G2 Nx=1
XRP1 VREG PP VSS rppd w=1u l=1.75u b=0         ; 500 ohm: 0.3 V swing, 25 ps with the driver's bases
XRP2 VREG PN VSS rppd w=1u l=1.75u b=0

* DRIVER
XMT2 T2 IBS VSS VSS sg13_hv_nmos w=160u l=1u ng=40 as=27.2p ad=27.2p ps=164u pd=164u ; 40 units: 2.0 mA
XQ3 OUTN PN T2 VSS npn13G2 Nx=2                ; 1 mA an emitter at full switch, near the fT peak
XQ4 OUTP PP T2 VSS npn13G2 Nx=2
XRD1 VREG OUTP VSS rppd w=4u l=2u b=0          ; 150 ohm: 0.3 V at 2 mA; 29 ps with 150 fF, line and collectors, so the swing settles in each half period
XRD2 VREG OUTN VSS rppd w=4u l=2u b=0

* WIRE LOADS
C_winp INP VSS 2f                              ; 10 um Metal2
C_winn INN VSS 2f
C_wpp PP VSS 3f                                ; 15 um Metal2 to the driver
C_wpn PN VSS 3f
C_wop OUTP VSS 4f                              ; 20 um Metal3 to the spine's start
C_won OUTN VSS 4f
C_wt2 T2 VSS 3f
.ends spinebuf
