.subckt sspd_bhv VDD VSS SP SN CKS0 CKS1 VA_P VA_N VB_P VB_N gain=1
.model th sw(vt={vdd/2} vh=0.01 ron=200 roff=1e12)
Bp inp VSS V = 0.6 + gain*(V(SP,VSS) - V(SN,VSS))/2
Bn inn VSS V = 0.6 - gain*(V(SP,VSS) - V(SN,VSS))/2
Sap inp VA_P CKS0 VSS th
San inn VA_N CKS0 VSS th
Sbp inp VB_P CKS1 VSS th
Sbn inn VB_N CKS1 VSS th
Cap VA_P VSS 10f
Can VA_N VSS 10f
Cbp VB_P VSS 10f
Cbn VB_N VSS 10f
.ends sspd_bhv
