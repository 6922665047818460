.subckt vcodiv VI VP OUT VDD VSS f0=6.4e9 vi0=1.25 k1=110e6 k2=0 k3=0 kp=0 vp0=1.25 n=32

* PHASE OF THE DIVIDED OUTPUT, IN CYCLES
* f(VI, VP) = f0 + k1 (VI - vi0) + k2 (VI - vi0)^2 + k3 (VI - vi0)^3 + kp (VP - vp0), the bench's fit
BPH VSS PH I = 1e-12 / n * (f0 + k1 * (v(VI) - vi0) + k2 * (v(VI) - vi0)**2 + k3 * (v(VI) - vi0)**3 + kp * (v(VP) - vp0))
CPH PH VSS 1p
RPH PH VSS 1e15

* CMOS OUTPUT
* The behavioural part gives a sine, which 100 ps steps follow; the edges come from tspcdiv4's output inverters.
* A behavioural square wave with 30 ps edges was stepped over whole, and the pfd's Newton iterations then failed.
BSIN SIN VSS V = v(VDD) / 2 * (1 - sin(2 * pi * v(PH)))
XN1 QN SIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP1 QN SIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2 OUT QN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 OUT QN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
C_wq QN VSS 2f
C_wout OUT VSS 6f

.ends vcodiv
