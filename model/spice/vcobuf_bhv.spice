.subckt vcobuf_bhv VREG VSS TP TN SP SN vshift=0.85
Ep spi VSS TP VSS 1
En sni VSS TN VSS 1
Vp spi spl {-vshift}
Vn sni snl {-vshift}
Rp spl SP 50
Rn snl SN 50
Iq VREG VSS 1m
.ends vcobuf_bhv
