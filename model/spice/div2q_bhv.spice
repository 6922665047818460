* div2q_bhv: idle stand-in of div2q, same ports: its clock load on the tank and its supply current; the
* outputs sit at their CML levels (the loop in SS mode never reads them).
* Ports, in order: VREG VSS CKP CKN IP IN QP QN TP TN IBD
.subckt div2q_bhv VREG VSS CKP CKN IP IN QP QN TP TN IBD
Cckp CKP VSS 30f
Cckn CKN VSS 30f
Iq VREG VSS 3.3m
Rip VREG IP 1k
Rin VREG IN 1k
Rqp VREG QP 1k
Rqn VREG QN 1k
Rtp VREG TP 1k
Rtn VREG TN 1k
Rb IBD VSS 18k
.ends div2q_bhv
