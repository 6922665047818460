.subckt vcobuf VREG VSS TP TN SP SN
XQP VREG TP EP VSS npn13G2 Nx=1 ; single emitter: smallest base-emitter capacitance back to the tank
XQN VREG TN EN VSS npn13G2 Nx=1
XREP EP VSS VSS rppd w=1u l=12u b=0 ; 3.3 kohm: 0.5 mA at 1.65 V
XREN EN VSS VSS rppd w=1u l=12u b=0
XRSP EP SP VSS rppd w=2u l=0.5u b=0 ; 100 ohm against the 50 ohm emitter: 9 dB more isolation, pole at 11 GHz with the load
XRSN EN SN VSS rppd w=2u l=0.5u b=0

* WIRE LOADS
C_wep EP VSS 2f ; 10 um Metal2, emitter to series resistor
C_wen EN VSS 2f
C_wsp SP VSS 8f ; 60 um Metal3 to the samplers and the lock detector
C_wsn SN VSS 8f
.ends vcobuf
