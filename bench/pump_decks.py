"""The pump cells' decks that the pump and model benches write: gmpump's DC sweeps, fllpump's currents, vimon's
thresholds, the pfd's reset pulse and lpf's impedance, each on transistors, with their supplies and the bias of
gmpump and fllpump from bgr."""

import math

import cmlbias
import sim

VREG = 2.5
OUTPUTS = (0.5, 1.25, 2.0)
STEP = 0.05

SUPPLIES = """
VREGS vreg_s 0 {vreg}
RREG vreg_s vreg 0.5
VDDS vdd 0 {vdd}
VDDH vddh 0 {vddh}
"""

# GMPUMP BIAS AS IN THE TOP
BIAS = "\n%s\n" % cmlbias.bandgap(pump="ib")
# fllpump's IB from bgr's IB5, as in the top
HELPER_BIAS = "\n%s\n" % cmlbias.bandgap(helper_pump="ib")
# Without rshunt, bgr's gmin stepping at ss met a singular matrix once gmpump's R_D was rhigh (failure note 242).
RSHUNT = ".options rshunt=1e12\n"
# The held common mode is read on the last samples of each bank, where the zero decks read A_s.
HELD_SAMPLES = 2


def held_level(banks, ceiling, last=HELD_SAMPLES):
    """The held common mode (V): the mean of the last `last` (edge, level) samples of every list in banks, one list a
    bank of one deck. Fails on an empty list of banks, a bank with fewer samples, a level that is not finite, or a
    mean outside 0 to ceiling."""
    if not banks:
        raise sim.SimulationError("held level: no banks")
    levels = []
    for samples in banks:
        if len(samples) < last:
            raise sim.SimulationError("held level: a bank has %d samples, need %d" % (len(samples), last))
        levels += [level for _, level in sorted(samples)[-last:]]
    if not all(math.isfinite(level) for level in levels):
        raise sim.SimulationError("held level: a sample is not finite")
    mean = sum(levels) / len(levels)
    if not 0 < mean < ceiling:
        raise sim.SimulationError("held level: %.4g V outside 0 to %g V" % (mean, ceiling))
    return mean


def gmpump_deck(corner, vreg, common):
    """DC sweeps of each bank about the held level common, each output voltage and each trim code; off-state
    currents. VREG at vreg, IB from bgr."""
    body = SUPPLIES.format(vreg=vreg, vdd=corner.vdd, vddh=corner.vddh) + BIAS + """VAP sap 0 {cm}
VAN san 0 {cm}
VBP sbp 0 {cm}
VBN sbn 0 {cm}
RAP sap vap 1k
RAN san van 1k
RBP sbp vbp 1k
RBN sbn vbn 1k
VC0 c0 0 0
VC1 c1 0 {vdd}
RC0 c0 cks0 50
RC1 c1 cks1 50
VEN en 0 {vdd}
VT1 t1 0 0
VT0 t0 0 {vdd}
VIP ip 0 1.25
VII ii 0 1.25
X1 vreg vdd 0 vap van vbp vbn cks0 cks1 en t1 t0 ip ii ib gmpump
""".format(cm=common, vdd=corner.vdd) + RSHUNT
    lines = []
    # Every result is printed after the last analysis. bgr's operating point needs gmin stepping at some corners, and
    # its notes on stderr can land inside a line of the buffered stdout printed before them.
    printing = []

    def sweep(tag, source):
        lines.append("dc %s %g %g %g" % (source, common - STEP, common + STEP, STEP))
        lines.append("set plot_%s = $curplot" % tag)
        printing.append("setplot $plot_%s" % tag)
        for port in ("ip", "ii"):
            # current out of the pump into the held node is the current into the source's + terminal
            lines.append("let %s_%s_g = (i(v%s)[2] - i(v%s)[0]) / %g" % (tag, port, port, port, 2 * STEP))
            lines.append("let %s_%s_z = i(v%s)[1]" % (tag, port, port))
            printing.append("print %s_%s_g %s_%s_z" % (tag, port, tag, port))

    for index, vout in enumerate(OUTPUTS):
        lines.append("alter vip dc=%g" % vout)
        lines.append("alter vii dc=%g" % vout)
        lines.append("alter vc0 dc=0")
        lines.append("alter vc1 dc=%g" % corner.vdd)
        sweep("a%d" % index, "vap")
        lines.append("alter vc0 dc=%g" % corner.vdd)
        lines.append("alter vc1 dc=0")
        sweep("b%d" % index, "vbp")
    lines.append("alter vip dc=1.25")
    lines.append("alter vii dc=1.25")
    lines.append("alter vc0 dc=0")
    lines.append("alter vc1 dc=%g" % corner.vdd)
    for code, (bit1, bit0) in enumerate(((0, 0), (0, 1), (1, 0), (1, 1))):
        lines.append("alter vt1 dc=%g" % (bit1 * corner.vdd))
        lines.append("alter vt0 dc=%g" % (bit0 * corner.vdd))
        sweep("t%d" % code, "vap")
    lines.append("alter vt1 dc=0")
    lines.append("alter vt0 dc=%g" % corner.vdd)
    lines.append("alter ven dc=0")
    lines.append("dc vip %g %g 0.25 vap %g %g %g" % (OUTPUTS[0], OUTPUTS[-1], common - STEP, common + STEP, STEP))
    lines.append("set plot_off = $curplot")
    lines.append("let off_ip = vecmax(abs(i(vip)))")
    lines.append("let off_ii = vecmax(abs(i(vii)))")
    printing += ["setplot $plot_off", "print off_ip off_ii"]
    lines.append("dc vii %g %g 0.25" % (OUTPUTS[0], OUTPUTS[-1]))
    lines.append("set plot_off2 = $curplot")
    lines.append("let off_ii2 = vecmax(abs(i(vii)))")
    printing += ["setplot $plot_off2", "print off_ii2"]
    return sim.deck_text(corner, "gmpump gain, offset, trim and off-state", body, control="\n".join(lines + printing))


def fllpump_deck(corner):
    """Static UP and DN currents into VI at three voltages; off-state current over the compliance range."""
    body = SUPPLIES.format(vreg=VREG, vdd=corner.vdd, vddh=corner.vddh) + HELPER_BIAS + """VUP up 0 0
VDN dn 0 0
VEN en 0 {vdd}
VVI vi 0 1.25
X1 vreg vdd 0 up dn en vi ib fllpump
""".format(vdd=corner.vdd)
    # Every result is printed after the last analysis, as in the gmpump deck: bgr's operating point notes on stderr
    # can land inside a line of the buffered stdout printed before them.
    control = """
op
let fl_zero = i(vvi)
set plot_zero = $curplot
alter vup dc={vdd}
op
let fl_up = i(vvi)
set plot_up = $curplot
alter vup dc=0
alter vdn dc={vdd}
op
let fl_dn = -i(vvi)
set plot_dn = $curplot
alter vdn dc=0
alter ven dc=0
dc vvi 0.5 2.0 0.25
let fl_off0 = vecmax(abs(i(vvi)))
set plot_off0 = $curplot
alter vup dc={vdd}
dc vvi 0.5 2.0 0.25
let fl_off1 = vecmax(abs(i(vvi)))
set plot_off1 = $curplot
alter vup dc=0
alter vdn dc={vdd}
dc vvi 0.5 2.0 0.25
let fl_off2 = vecmax(abs(i(vvi)))
set plot_off2 = $curplot
setplot $plot_zero
print fl_zero
setplot $plot_up
print fl_up
setplot $plot_dn
print fl_dn
setplot $plot_off0
print fl_off0
setplot $plot_off1
print fl_off1
setplot $plot_off2
print fl_off2
""".format(vdd=corner.vdd)
    return sim.deck_text(corner, "fllpump currents and off-state", body, control=control)


def vimon_deck(corner):
    """VI swept up and down through both thresholds; EN high."""
    half = corner.vdd / 2
    body = SUPPLIES.format(vreg=VREG, vdd=corner.vdd, vddh=corner.vddh) + """
VEN en 0 {vdd}
VVI vi_s 0 1.25
RVI vi_s vi 20k
X1 vreg vdd 0 vi en lo hi vimon
CLO lo 0 5f
CHI hi 0 5f
""".format(vdd=corner.vdd)
    control = """
dc vvi 0.4 2.2 0.001
meas dc lo_up when v(lo)={half} fall=1
meas dc hi_up when v(hi)={half} rise=1
print lo_up hi_up
dc vvi 2.2 0.4 -0.001
meas dc lo_down when v(lo)={half} rise=1
meas dc hi_down when v(hi)={half} fall=1
print lo_down hi_down
""".format(half=half)
    return sim.deck_text(corner, "vimon thresholds", body, control=control)


def pfd_deck(corner, lag, enable):
    """200 MHz R and V through real gates, V lag seconds late; UP and DN load a fllpump; EN from the enable source."""
    body = SUPPLIES.format(vreg=VREG, vdd=corner.vdd, vddh=corner.vddh) + """
VR r0 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
VV v0 0 pulse(0 {vdd} {delay} 50p 50p 2.45n 5n)
XR0 r1 r0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XR1 r1 r0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XR2 r r1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XR3 r r1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XV0 v1 v0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XV1 v1 v0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XV2 v v1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XV3 v v1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
VEN en 0 {enable}
{bias}
VVI vi 0 1.25
X1 vdd 0 r v en up dn pfd
X2 vreg vdd 0 up dn en vi ib fllpump
.tran 2p 17n
""".format(vdd=corner.vdd, delay=1e-9 + lag, enable=enable, bias=HELPER_BIAS.strip())
    control = """
run
wrdata pfd.txt v(up) v(dn)
"""
    return sim.deck_text(corner, "pfd reset pulse", body, control=control)


def lpf_deck(corner):
    """Impedance at IP with the varactor's load; resistance of the bypass switch over the VC range."""
    body = SUPPLIES.format(vreg=VREG, vdd=corner.vdd, vddh=corner.vddh) + """
VBYP byp 0 {vreg}
VPRE pre 0 0
IIP 0 ip dc 0 ac 1
VVC vc 0 1.25
IVI vi 0 10u
X1 vreg 0 ip ii vp vi vc byp pre lpf
CVAR vp vreg 0.3p
""".format(vreg=VREG)
    control = """
ac dec 20 1e5 1e9
let z = mag(v(vp))
meas ac lpf_r find z at=1e5
let z3 = lpf_r / sqrt(2)
meas ac lpf_pole when z=z3
print lpf_r lpf_pole
dc vvc 0.5 2.0 0.05
let ron = (v(vc) - v(vi)) / 10u
let lpf_ron = vecmax(ron)
print lpf_ron
"""
    return sim.deck_text(corner, "lpf proportional impedance and bypass", body, control=control)


def last_pulse(times, values, level, start):
    """Width of the last whole high pulse after start, between crossings of level; one pulse a 5 ns cycle."""
    rise = None
    width = None
    count = 0
    for k in range(1, len(times)):
        if times[k] < start:
            continue
        a, b = values[k - 1] - level, values[k] - level
        if a == b or (a < 0) == (b < 0):
            continue
        crossing = times[k - 1] + (times[k] - times[k - 1]) * a / (a - b)
        if b > a:
            rise = crossing
            count += 1
        elif rise is not None:
            width = crossing - rise
    if width is None:
        raise sim.SimulationError("no whole pulse after %g s" % start)
    cycles = round((times[-1] - start) / 5e-9)
    if count != cycles:
        raise sim.SimulationError("%d pulses in %d cycles after %g s: a flop set again after reset" % (count, cycles, start))
    return width
