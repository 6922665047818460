.subckt div2h_bhv VREG VSS CKP CKN OP ON EN_H IB
Cckp CKP VSS 10f
Cckn CKN VSS 10f
Rop VREG OP 1k
Ron VREG ON 1k
Ren EN_H VSS 1G
Rb IB VSS 18k
.ends div2h_bhv
