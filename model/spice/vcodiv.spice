* vcodiv: behavioural stand-in of the oscillator and its divide-by-32 chain, for the helper-loop benches only.
* Ports, in order: VI VP OUT VDD VSS
.subckt vcodiv VI VP OUT VDD VSS f0=6.4e9 vi0=1.25 k1=110e6 k2=0 k3=0 kp=0 vp0=1.25 n=32 rout=500 edge=53

* PHASE OF THE DIVIDED OUTPUT, IN CYCLES
* f(VI, VP) = f0 + k1 (VI - vi0) + k2 (VI - vi0)^2 + k3 (VI - vi0)^3 + kp (VP - vp0), the bench's fit
BPH VSS PH I = 1e-12 / n * (f0 + k1 * (v(VI) - vi0) + k2 * (v(VI) - vi0)**2 + k3 * (v(VI) - vi0)**3 + kp * (v(VP) - vp0))
CPH PH VSS 1p
RPH PH VSS 1e15

* CMOS OUTPUT: tanh-shaped edges of about 30 ps, behind a fixed source resistance
BOUT OUTI VSS V = v(VDD) / 2 * (1 + tanh(edge * sin(2 * pi * v(PH))))
ROUT OUTI OUT {rout}

.ends vcodiv
