.subckt refdet_bhv VDD VSS CKR REF_LOST
Cck CKR VSS 3f
Rout REF_LOST VSS 1k
.ends refdet_bhv
