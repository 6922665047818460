* ldostart bench: bgr and ldo from the rise of the 3.3 V input to power good

* SUPPLIES
* VDDH rises from zero to the corner's input in 1 us through 0.5 ohm of supply wiring. VDD is up from the start, as
* it is while the logic counts the LDO state's time-out.
VH VDDH_S 0 DC {vddh} PWL(0 0 1u {vddh})
RH VDDH_S VDDH 0.5
VD VDD 0 DC {vdd}

* REGULATOR
* Each bias output of bgr goes into 0.9 V, the middle of its users' diode range. The 147 ohm load draws the blocks'
* 17 mA at 2.5 V and nothing at 0 V, as they do; a current source would pull VREG below ground while the pass gate
* is still held at VDDH. The 20 pF are the blocks' own decoupling.
XB VDDH 0 VDD VBG IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 bgr
VB0 IB0 0 0.9
VB1 IB1 0 0.9
VB2 IB2 0 0.9
VB3 IB3 0 0.9
VB4 IB4 0 0.9
VB5 IB5 0 0.9
VB6 IB6 0 0.9
VB7 IB7 0 0.9
XL VDDH VDD 0 VBG VDD VREG PG ldo
RL VREG 0 147
CL VREG 0 20p

* ANALYSIS
* PG starts near VDD/2 for a few ns, where the nodes start at zero under VDD, and falls; its first rise is the one
* that the logic takes.
.tran 10n 15u uic
.meas tran pg_rise when v(pg)={vdd/2} rise=1
.meas tran pg_vreg_v find v(vreg) when v(pg)={vdd/2} rise=1
.meas tran vreg_end find v(vreg) at=15u
.control
option method=trap
run
wrdata start.txt v(vreg) v(pg)
.endc
.end
