.subckt spinebuf_bhv VREG VSS INP INN OUTP OUTN IBS
Cinp INP VSS 20f
Cinn INN VSS 20f
Iq VREG VSS 3m
Rop VREG OUTP 100
Ron VREG OUTN 100
Rb IBS VSS 18k
.ends spinebuf_bhv
