.subckt tspc2 VDD VSS CK RST OUT

* STAGE 1, TRANSPARENT WHILE CK IS LOW (D = QB)
XMP1 A1 QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x the NMOS: equal pull-up and pull-down
XMP2 X CK A1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 X QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STAGE 2, PRECHARGED WHILE CK IS LOW
XMP3 Y CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 Y X A2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pair, twice the width to discharge Y within 100 ps at ss
XMN3 A2 CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* STAGE 3, EVALUATES WHILE CK IS HIGH
XMPR A3 RST VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; reset opens the pull-up
XMP4 QB Y A3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two PMOS in series, so 2 um each
XMN4 QB CK A4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN5 A4 Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR QB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset pulls QB low, so OUT is low

* KEEPER AND OUTPUT
XMP6 QBB QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN6 QBB QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPK QB QBB VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; weak keeper: QB holds while the chain is stopped for the read-out
XMNK QB QBB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMP8 OUT QBB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the next stage's clock, 10 fF
XMN8 OUT QBB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
C_wck CK VSS 2f                                ; 10 um Metal1
C_wx X VSS 0.5f                                ; internal nodes, 3 um Metal1
C_wy Y VSS 0.5f
C_wqb QB VSS 1f                                ; 5 um Metal1 back to stage 1
C_wout OUT VSS 3f                              ; 15 um Metal2 to the next stage
.ends tspc2
