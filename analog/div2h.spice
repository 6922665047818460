.subckt div2h VREG VSS CKP CKN OP ON EN_H IB

* CLOCK BIAS
XQCB VREG VREG CKB VSS npn13G2 Nx=1            ; clock bias one Vbe under VREG, as in div2q
XRTR CKB VSS VSS rhigh w=0.5u l=300u b=0       ; 1 Mohm, 2 uA: holds CKB one Vbe under VREG while EN_H is low, so the clock bias never floats
XRCB CKB NC VSS rppd w=0.5u l=65u b=0          ; 34 kohm: 50 uA through the bias diode while EN_H is high
XMEC NC EN_H VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TAIL REFERENCE, 45 UA FROM BGR
* While EN_H is low the bgr current is steered to VSS instead of being cut, so its mirror output stays saturated and
* the gate line that it shares with div2q and the spine buffers is not kicked when the helper turns off.
XMEN IB EN_H NG VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; passes the reference while EN_H is high
XMDP IB ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dump while EN_H is low
XMD NG NG VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; tail reference, the div2q unit
XMPD NG ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the tails off while EN_H is low
XMIP ENB EN_H VREG VREG sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN ENB EN_H VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CLOCK COUPLING
XCCB CKB VSS cap_cmim w=20u l=20u              ; 0.6 pF on the clock bias
XRBP CKB BP VSS rppd w=0.5u l=10u b=0          ; 5 kohm, 10x the coupling reactance at 1.6 GHz
XRBN CKB BN VSS rppd w=0.5u l=10u b=0
XCCP CKP BP cap_cmim w=11.5u l=11.5u           ; 200 fF: 90% of the swing at the clock bases
XCCN CKN BN cap_cmim w=11.5u l=11.5u

* MASTER LATCH
XMT1 T1 NG VSS VSS sg13_hv_nmos w=36u l=1u ng=9 as=6.12p ad=6.12p ps=40u pd=40u ; 9 units: 0.4 mA
XQ1 MX BP T1 VSS npn13G2 Nx=1
XQ2 MH BN T1 VSS npn13G2 Nx=1
XQ3 MN ON MX VSS npn13G2 Nx=1                  ; D = slave output, inverted
XQ4 MP OP MX VSS npn13G2 Nx=1
XQ5 MN MP MH VSS npn13G2 Nx=1
XQ6 MP MN MH VSS npn13G2 Nx=1
XRL1 VREG MP VSS rppd w=1u l=2.4u b=0          ; 690 ohm: 0.28 V swing at 0.4 mA
XRL2 VREG MN VSS rppd w=1u l=2.4u b=0

* SLAVE LATCH, DRIVES THE OUTPUT
XMT2 T2 NG VSS VSS sg13_hv_nmos w=36u l=1u ng=9 as=6.12p ad=6.12p ps=40u pd=40u
XQ7 SX BN T2 VSS npn13G2 Nx=1
XQ8 SH BP T2 VSS npn13G2 Nx=1
XQ9 ON MP SX VSS npn13G2 Nx=1
XQ10 OP MN SX VSS npn13G2 Nx=1
XQ11 ON OP SH VSS npn13G2 Nx=1
XQ12 OP ON SH VSS npn13G2 Nx=1
XRL3 VREG OP VSS rppd w=1u l=2.4u b=0
XRL4 VREG ON VSS rppd w=1u l=2.4u b=0

* WIRE LOADS
C_wckp CKP VSS 3f                              ; 15 um Metal2
C_wckn CKN VSS 3f
C_wbp BP VSS 2f
C_wbn BN VSS 2f
C_wmp MP VSS 4f                                ; 20 um Metal2 between the latches
C_wmn MN VSS 4f
C_wop OP VSS 10f                               ; 50 um Metal2 to the master and the next stage
C_won ON VSS 10f
C_wen EN_H VSS 4f
C_wib IB VSS 4f                                ; 20 um Metal2 from the block's edge
.ends div2h
