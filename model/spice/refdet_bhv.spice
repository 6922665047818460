* refdet_bhv: idle stand-in of refdet, same ports: REF_LOST low (the loop bench keeps the reference running).
* Ports, in order: VDD VSS CKR REF_LOST
.subckt refdet_bhv VDD VSS CKR REF_LOST
Cck CKR VSS 3f
Rout REF_LOST VSS 1k
.ends refdet_bhv
