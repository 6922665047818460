.subckt lockdet_bhv VDD VSS SP SN CKS0 CKS1 RST FLAG CMP
Csp SP VSS 20f
Csn SN VSS 20f
Rflag FLAG VSS 1k
Rcmp CMP VSS 1k
Rrst RST VSS 1G
.ends lockdet_bhv
