.subckt div2q VREG VSS CKP CKN IP IN QP QN TP TN IBD

* BIAS
XMB IBD IBD VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 50 uA reference diode, IBD near 1.1 V; long L for matching and output resistance
XQCB VREG VREG CKB VSS npn13G2 Nx=1            ; clock bias one Vbe under VREG, so the clock pairs track the data pairs' emitters over temperature
XRCB CKB VSS VSS rppd w=0.5u l=65u b=0         ; 34 kohm: 50 uA through the bias diode
XCCB CKB VSS cap_cmim w=20u l=20u              ; 0.6 pF: holds the clock bias against the clock bases' charge
XRBP CKB BP VSS rppd w=0.5u l=10u b=0          ; 5 kohm: 20x the coupling cap's reactance at 6.4 GHz
XRBN CKB BN VSS rppd w=0.5u l=10u b=0
XCCP CKP BP cap_cmim w=8.2u l=8.2u             ; 100 fF: 85% of the tank swing reaches the clock bases
XCCN CKN BN cap_cmim w=8.2u l=8.2u

* MASTER LATCH (I), TRACKS WHILE CKP IS HIGH
XMT1 T1 IBD VSS VSS sg13_hv_nmos w=80u l=1u ng=20 as=13.6p ad=13.6p ps=84u pd=84u ; 20 units: 1.0 mA tail
XQ1 MX BP T1 VSS npn13G2 Nx=1                  ; clock pair: 1 mA in one device is near the fT peak of a single emitter
XQ2 MH BN T1 VSS npn13G2 Nx=1
XQ3 IN QN MX VSS npn13G2 Nx=1                  ; track pair; D = slave output, inverted
XQ4 IP QP MX VSS npn13G2 Nx=1
XQ5 IN IP MH VSS npn13G2 Nx=1                  ; hold pair
XQ6 IP IN MH VSS npn13G2 Nx=1
XRL1 VREG IP VSS rppd w=2u l=2.1u b=0          ; 300 ohm: 0.3 V swing at 1 mA keeps the data pairs' Vbc at or under 0.3 V
XRL2 VREG IN VSS rppd w=2u l=2.1u b=0

* SLAVE LATCH (Q), TRACKS WHILE CKN IS HIGH
XMT2 T2 IBD VSS VSS sg13_hv_nmos w=80u l=1u ng=20 as=13.6p ad=13.6p ps=84u pd=84u ; 1.0 mA, equal to the master so that I and Q delays match
XQ7 SX BN T2 VSS npn13G2 Nx=1
XQ8 SH BP T2 VSS npn13G2 Nx=1
XQ9 QN IP SX VSS npn13G2 Nx=1                  ; track pair; D = master output
XQ10 QP IN SX VSS npn13G2 Nx=1
XQ11 QN QP SH VSS npn13G2 Nx=1                 ; hold pair
XQ12 QP QN SH VSS npn13G2 Nx=1
XRL3 VREG QP VSS rppd w=2u l=2.1u b=0
XRL4 VREG QN VSS rppd w=2u l=2.1u b=0

* HELPER TAP ON I
XMT3 TE IBD VSS VSS sg13_hv_nmos w=24u l=1u ng=6 as=4.08p ad=4.08p ps=28u pd=28u ; 6 units: 0.3 mA
XQ13 TN IP TE VSS npn13G2 Nx=1                 ; isolates I from div2h, whose input load moves with EN_H
XQ14 TP IN TE VSS npn13G2 Nx=1
XRT1 VREG TP VSS rppd w=0.5u l=1.7u b=0        ; 1 kohm: 0.3 V at 0.3 mA, div2h's own level; Vbc stays near 0.3 V
XRT2 VREG TN VSS rppd w=0.5u l=1.7u b=0

* DUMMY TAP ON Q, ALWAYS BIASED
XMT4 DE IBD VSS VSS sg13_hv_nmos w=24u l=1u ng=6 as=4.08p ad=4.08p ps=28u pd=28u ; same as the tap, so Q sees the load that I sees
XQ15 DN QP DE VSS npn13G2 Nx=1
XQ16 DP QN DE VSS npn13G2 Nx=1
XRT3 VREG DP VSS rppd w=0.5u l=1.7u b=0
XRT4 VREG DN VSS rppd w=0.5u l=1.7u b=0
XCDP DP VSS cap_cmim w=3.7u l=3.7u             ; 20 fF: a copy of div2h's clock input and its wire
XCDN DN VSS cap_cmim w=3.7u l=3.7u

* WIRE LOADS
C_wckp CKP VSS 4f                              ; 20 um Metal3 from the tank
C_wckn CKN VSS 4f
C_wbp BP VSS 3f                                ; 15 um Metal2 to both clock pairs
C_wbn BN VSS 3f
C_wip IP VSS 8f                                ; 40 um Metal2 to the slave, the tap and the spine buffer
C_win IN VSS 8f
C_wqp QP VSS 8f                                ; 40 um Metal2 to the master, the dummy and the spine buffer
C_wqn QN VSS 8f
C_wtp TP VSS 6f                                ; 30 um Metal2 to div2h
C_wtn TN VSS 6f
C_wdp DP VSS 6f                                ; same as the tap's wire
C_wdn DN VSS 6f
C_wt1 T1 VSS 2f                                ; tails, 10 um Metal1
C_wt2 T2 VSS 2f
.ends div2q
