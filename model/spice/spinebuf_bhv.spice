* spinebuf_bhv: behavioural stand-in of spinebuf, same ports: input load, supply current, idle outputs.
* Ports, in order: VREG VSS INP INN OUTP OUTN IBS
.subckt spinebuf_bhv VREG VSS INP INN OUTP OUTN IBS
Cinp INP VSS 20f
Cinn INN VSS 20f
Iq VREG VSS 3m
Rop VREG OUTP 100
Ron VREG OUTN 100
Rb IBS VSS 18k
.ends spinebuf_bhv
