.subckt tspcdiv4 VDD VSS CK RST OUT Q0 Q1
X0 VDD VSS CK RST Q0 tspc2
X1 VDD VSS Q0 RST Q1 tspc2

* OUTPUT BUFFER
XMP1 QN Q1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeps the pfd and CNT_CLK loads off the read-out state
XMN1 QN Q1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 OUT QN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 fF of pfd input and wire in 30 ps
XMN2 OUT QN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
C_wq0 Q0 VSS 4f                                ; 20 um Metal2 to stage 2 and the read-out
C_wq1 Q1 VSS 4f
C_wqn QN VSS 0.5f
C_wout OUT VSS 6f                              ; 30 um Metal2 to the pfd and the count-clock stage
.ends tspcdiv4
