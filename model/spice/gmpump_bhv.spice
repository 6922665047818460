.subckt gmpump_bhv VREG VDD VSS VA_P VA_N VB_P VB_N CKS0 CKS1 EN_SS TRIM1 TRIM0 IP II IB g_p=54u g_i=75u
Bsel held VSS V = (V(CKS0,VSS) < vdd/2 ? V(VA_P,VA_N) : V(VB_P,VB_N)) * (V(EN_SS,VSS) > vdd/2)
Bp VSS IP I = g_p*V(held,VSS)
Bi VSS II I = g_i*V(held,VSS)
Iq VREG VSS 0.3m
Rb IB VSS 18k
.ends gmpump_bhv
