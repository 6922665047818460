.subckt div2q_bhv VREG VSS CKP CKN IP IN QP QN TP TN IBD iq=3.3m
Cckp CKP VSS 30f
Cckn CKN VSS 30f
Iq VREG VSS {iq}
Rip VREG IP 1k
Rin VREG IN 1k
Rqp VREG QP 1k
Rqn VREG QN 1k
Rtp VREG TP 1k
Rtn VREG TN 1k
Rb IBD VSS 18k
.ends div2q_bhv
