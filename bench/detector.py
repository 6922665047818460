"""The lock detector's decks: vcobuf from a tank at its swing in lock into sspd and lockdet, refbuf from REF's 50 ohm
source and refdet on CKR, with the carrier, REF and its disturbance, the phase loops and the warm start that drive
them, and the waveforms they write."""

import bisect
import math
import os
import sys

import measure
import sim

F_REF = 200e6
T_REF = 1 / F_REF
F_VCO = 32 * F_REF
T_VCO = 1 / F_VCO
LOGIC_CYCLE = 2 * T_REF
REF_EDGE = 1.05e-9            # middle of the first REF rising edge

# A fixed step limit of T_vco/12 on a grid that divides T_ref: every cycle is integrated alike, so the in-lock
# state is periodic and short decks stand for a whole window. The breakpoint windows used before scattered the held
# samples by +-30 mV from edge to edge, and T_vco/8 moved them by 10 mV against T_vco/16 (failure note 72). T_vco/12
# takes 0.81 of T_vco/16's iterations and moves the lock deck's A_s by -0.7 % at typ, +0.5 % at ss and -2.0 % at ff,
# and no beat case's count (failure note 230).
MAX_STEP = T_VCO / 12
LOSS_STEP = 40e-12            # carrier off: eight points a cycle of the 3.17 GHz tone

# TP/TN: the tank at its swing in lock and at VREG; vcobuf's bases draw little from it. The lockdet bench's sweep
# takes the swing from the loop bench's preset deck in its own run (its TANK SWING) and records it, and its CI drives
# the recorded swing.
VREG = 2.5

# From zero, vcobuf's followers charge the samplers' coupling capacitors to their bias at once, and the heat of that
# pulse ended the transient operating point in NaN: at ss on 1 ns steps and at ff on 0.25 ns (failure notes 159 and
# 232), in the scan deck at typ and -40 C on 0.25 ns, and in the lock and sweep decks at ss on 1 ns with the start
# below (failure note 245). A deck that starts from zero takes 0.25 ns steps and sets vcobuf's emitters and thermal
# nodes (kelvin above ambient) near their bias with this .nodeset.
VCOBUF_START = (("x0.ep", 1.6), ("x0.en", 1.6), ("x0.xqp.t", 5.0), ("x0.xqn.t", 5.0))
COLD_OP_STEP = "0.25n"


def start_line(start):
    """A .nodeset line of (node, value) pairs."""
    return ".nodeset " + " ".join("v(%s)=%g" % pair for pair in start)


def cold_start(body_text):
    """A deck body that starts from zero with vcobuf's start, and the control line of its transient operating point."""
    return body_text + "\n" + start_line(VCOBUF_START), "optran 0 0 0 %s 300n 0" % COLD_OP_STEP


KICK_RAMP = 1e-9
CKS_FALL = 0.43e-9            # CKS0 after REF's even rising edges; a bank A edge must fall within 0.5 ns of it

# PHASE LOOP
# The lock deck finds the in-lock phase from any phase. Each of sspd's banks is copied onto an ideal 1 pF hold while
# it holds. Bank B's first sample is taken a quarter turn ahead of bank A's, so the two holds give the phase as an
# angle at QUAD_TAKE, and the carrier turns back by it at once. Then the phase integrates the sum of both holds over
# their amplitude and comes to rest where the banks' mean sample is zero. The loop opens as RST falls, so the quiet
# stretch, the kick and the step see one fixed phase.
QUAD_TAKE = 8.5e-9            # between bank B's first sample and bank A's second at every corner
LOOP_CLOSE = 18e-9            # 1.5 ns after bank B's second sample
HOLD_GAIN = 5e-3              # siemens into 1 pF, 0.2 ns while a bank holds
# Each bank's sample moves the phase for 5 ns against the other bank's older one, so the error follows
# z^2 - (1 - g) z + g = 0 a sample, g = LOOP_GAIN 5 ns A_s / amplitude: about 0.17, where |z| is least, 0.41.
LOOP_GAIN = 3.4e7             # rad/s per unit of the two holds over their amplitude

JUMP = 1e-9                   # the carrier's phase moves to the next case's over this time

# CHAIN CLOCK
# Toggles are counted on g, the clock of the chain's first stage (its master and slave gates take g and gb, and gb is
# g inverted), not on CMP. g is NOR(oxn, FLAG), where oxn is CMP inverted, from the same decision flops.
CHAIN_CLOCK = "x3.g"

# DECISION DELAY
# lockdet's decision flops take each bank's decision as the other bank samples and pass it to CMP and g 0.2 ns (ff)
# to 0.6 ns (ss) after that edge, so an edge of either answers the sample before the last sampling edge.
DECISION_DELAY = T_REF

SAVED = ["ref", "cks0", "cks1", "vap", "van", "vbp", "vbn", "cmp", "flag",
         "x3.ha_p", "x3.ha_n", "x3.hb_p", "x3.hb_n", "sp", "sn", CHAIN_CLOCK]
# WARM START
# CI's deck starts from the in-lock state in which the sweep's lock deck ends its quiet stretch, so that it need not
# wait for what a cold start sets moving: vcobuf's transistors cooling from 5.0 to 4.5 K above ambient once the
# carrier runs, which lifts SP's mean by about 30 mV, the samplers' re-bias networks, which take that rise up through
# the coupling capacitors over more than 100 ns, and refbuf's input coupling (12 ns). The sweep records the settled
# lock phase, each plain node's mean over the quiet stretch's last period pair and, for each coupled node, its
# driving node's voltage at the operating point less the coupling capacitor's mean voltage. CI pins these with .ic
# for its operating point, which ngspice then finds without the transient operating point (that would run the nodes
# back to their DC values), and the held and loop nodes, which float in DC, are pinned with them. A trimming loop on
# the recorded A_s takes up what is left before RST falls. REF's first low half is still short, so the CKS edges
# move by 0.9 ps and the held samples by about 4 mV over the quiet stretch at typ (failure note 128).
WARM_NODES = (("x2.cm", None), ("x3.cm", None), ("x2.xp", "sp"), ("x2.xn", "sn"), ("x3.xp", "sp"), ("x3.xn", "sn"),
              ("x1.in", "ref"), ("x0.xqp.t", None), ("x0.xqn.t", None))
# Each held node starts at its sampler's held common mode over the same period pair. The n switches and their dummies
# leave a hold some 30 to 70 mV from its coupled node, and held nodes started at that node set the re-bias networks
# creeping for tens of nanoseconds, which moved CI's held samples by 1.1 to 1.4 mV in one period at the end of its
# quiet stretch (failure note 246).
WARM_LEVELS = (("x2.held", (("cks0", "vap", "van"), ("cks1", "vbp", "vbn"))),
               ("x3.held", (("cks0", "x3.ha_p", "x3.ha_n"), ("cks1", "x3.hb_p", "x3.hb_n"))))
WARM_HELD = (("vap", "x2.held"), ("van", "x2.held"), ("vbp", "x2.held"), ("vbn", "x2.held"), ("x3.ha_p", "x3.held"),
             ("x3.ha_n", "x3.held"), ("x3.hb_p", "x3.held"), ("x3.hb_n", "x3.held"))
TRIM_CLOSE = 8e-9             # 1.5 ns after bank B's first sample

LOSS_SAVED = ["ref", "ckr", "cks0", "cks1", "lost"]

# REFERENCE-LOSS DISTURBANCE
# In series with REF's generator, 30 mV pp at 37 MHz stands for board noise and ground bounce (above refbuf's 13 MHz
# input corner, so it reaches the first gate whole), and 30 mV pp at 3.17 GHz for the chip's clocks coupled onto the
# pad: 10 fF from a 1 V pp clock into 50 ohm is about 10 mV pp, taken three times, off the 16th harmonic so that it
# slides across the REF edges. VDD carries the ripple row's 50 mV pp at 50 MHz.
REF_TONES = [(0.03, 37e6), (0.03, 3.17e9)]                     # (V pp, Hz)
VDD_RIPPLE = (0.05, 50e6)                                      # (V pp, Hz)
LOSS_DECKS = (("refstop", 12, False), ("refhigh", 8, True))    # (deck, REF rising edges, stopped high)
LOSS_GUARD = 1e-9             # CKR edges later than this after the last REF edge count as chatter


def ref_source(cycles, stop_high=False, node="src"):
    """REF: 0.8 V pp trapezoid, 100 ps edges, written out cycle by cycle (a repeated PWL once put a 1.9 V spike on
    REF at 296 ns); it starts at its mean, 0 V, so the operating point leaves refbuf's coupling capacitor where it
    settles, and after `cycles` rising edges it stays low, or with stop_high high."""
    cycle = [(1e-9, -0.4), (1.1e-9, 0.4), (3.5e-9, 0.4), (3.6e-9, -0.4), (6e-9, -0.4)]
    points = [(0.0, 0.0), (0.4e-9, -0.4)]
    for k in range(cycles):
        kept = cycle[(1 if k else 0):(2 if stop_high and k == cycles - 1 else None)]
        points += [(t + k * T_REF, v) for t, v in kept]
    return "VREF %s 0 PWL(%s)" % (node, " ".join("%.12g %g" % point for point in points))


def disturbance(vdd):
    lines = []
    for k, (vpp, frequency) in enumerate(REF_TONES):
        lines.append("VTONE%d tone%d tone%d SIN(0 %g %g)" % (k, k + 1, k, vpp / 2, frequency))
    lines.append("VRIP vdd 0 SIN(%g %g %g)" % (vdd, VDD_RIPPLE[0] / 2, VDD_RIPPLE[1]))
    return lines


def carrier(phase, extra=(), on=True, frequency=F_VCO, scale=1.0, loop=False, loop_drop=None, swing=None):
    """TP/TN: sin(2 pi f t + phase + extra(t)) a side at swing (V pp differential) times scale, started at a zero
    crossing so that no offset is left on the coupling capacitors; extra is a list of (time, phase) corners, held past
    the last. With loop the phase loop's phase (v(phase) - v(coarse), or the expression loop gives) is added, and with
    loop_drop it is taken off again over JUMP from that time."""
    if not on:
        return ["VTP tp 0 %g" % VREG, "VTN tn 0 %g" % VREG]
    if swing is None or not 0 < swing < 2 * VREG:
        raise sim.SimulationError("carrier: tank swing %s V pp" % swing)
    peak = swing / 4 * scale
    delay = (-phase / (2 * math.pi * frequency)) % (1 / frequency)
    points = list(extra) or [(0.0, 0.0)]
    if points[0][0] > 0:
        points.insert(0, (0.0, points[0][1]))
    points.append((points[-1][0] + 1.0, points[-1][1]))
    table = ", ".join("%.12g, %.12g" % point for point in points)
    added = ""
    if loop:
        term = "v(phase) - v(coarse)" if loop is True else loop
        added = " + (%s) * v(loop_held)" % term if loop_drop is not None else " + " + term
    wave = "u(time - %.12g) * sin(%.12g * (time - %.12g) + pwl(time, %s)%s)" % (
        delay, 2 * math.pi * frequency, delay, table, added)
    lines = ["BTP tp 0 V = %g + %.6g * %s" % (VREG, peak, wave), "BTN tn 0 V = %g - %.6g * %s" % (VREG, peak, wave)]
    if loop and loop_drop is not None:
        lines.append("VHELD loop_held 0 PWL(0 1 %.12g 1 %.12g 0)" % (loop_drop, loop_drop + JUMP))
    return lines


def phase_loop(vdd, open_at):
    """The ideal phase loop on sspd's banks: the quadrature angle and amplitude taken at QUAD_TAKE, and the
    integrating loop closed from LOOP_CLOSE to open_at."""
    angle = "2 * atan(v(hold_a) / (sqrt(v(hold_a) * v(hold_a) + v(hold_b) * v(hold_b)) + v(hold_b)))"
    size = "sqrt(v(hold_a) * v(hold_a) + v(hold_b) * v(hold_b))"
    return ["BHA 0 hold_a I = %g * (1 - v(cks0) / %g) * (v(vap) - v(van) - v(hold_a))" % (HOLD_GAIN, vdd),
            "CHA hold_a 0 1p",
            "BHB 0 hold_b I = %g * (1 - v(cks1) / %g) * (v(vbp) - v(vbn) - v(hold_b))" % (HOLD_GAIN, vdd),
            "CHB hold_b 0 1p",
            "VTAKE take 0 PWL(0 0 %.12g 0 %.12g 1 %.12g 1 %.12g 0)" % (QUAD_TAKE, QUAD_TAKE + 0.1e-9,
                                                                       QUAD_TAKE + 1e-9, QUAD_TAKE + 1.1e-9),
            "BQA 0 coarse I = %g * v(take) * (%s - v(coarse))" % (HOLD_GAIN, angle),
            "CQA coarse 0 1p",
            "BQR 0 size I = %g * v(take) * (%s - v(size))" % (HOLD_GAIN, size),
            "CQR size 0 1p",
            "VLOOP loop_on 0 PWL(0 0 %.12g 0 %.12g 1 %.12g 1 %.12g 0)" % (LOOP_CLOSE, LOOP_CLOSE + 0.1e-9,
                                                                         open_at - 0.1e-9, open_at),
            "BPH 0 phase I = %g * v(loop_on) * (v(hold_a) + v(hold_b)) / max(v(size), 0.02)" % -LOOP_GAIN,
            "CPH phase 0 1",
            "RPH phase 0 1e12"]


def phase_trim(vdd, close, open_at, slope):
    """The trimming loop of a warm start: the phase integrates both holds over the recorded A_s from close to
    open_at, with LOOP_GAIN as in phase_loop."""
    return ["BHA 0 hold_a I = %g * (1 - v(cks0) / %g) * (v(vap) - v(van) - v(hold_a))" % (HOLD_GAIN, vdd),
            "CHA hold_a 0 1p",
            "BHB 0 hold_b I = %g * (1 - v(cks1) / %g) * (v(vbp) - v(vbn) - v(hold_b))" % (HOLD_GAIN, vdd),
            "CHB hold_b 0 1p",
            "VLOOP loop_on 0 PWL(0 0 %.12g 0 %.12g 1 %.12g 1 %.12g 0)" % (close, close + 0.1e-9, open_at - 0.1e-9,
                                                                         open_at),
            "BPH 0 phase I = %g * v(loop_on) * (v(hold_a) + v(hold_b))" % (-LOOP_GAIN / slope),
            "CPH phase 0 1",
            "RPH phase 0 1e12"]


def warm_ic(warm):
    """.ic lines of a warm start: the recorded nodes, each held node at its sampler's recorded held level, and the
    loop's nodes at zero."""
    missing = [node for node, _ in WARM_NODES + WARM_LEVELS if node not in warm]
    if missing:
        raise sim.SimulationError("warm start: no value for %s" % ", ".join(missing))
    values = [(node, warm[node]) for node, _ in WARM_NODES]
    values += [(node, warm[source]) for node, source in WARM_HELD]
    values += [(node, 0.0) for node in ("hold_a", "hold_b", "phase")]
    return [".ic " + " ".join("v(%s)=%.6f" % pair for pair in values[k:k + 6]) for k in range(0, len(values), 6)]


def ramp(offset):
    """Phase corners of a carrier offset by `offset` Hz from the start."""
    return [(0.0, 0.0), (1.0, 2 * math.pi * offset)]


def body(corner, phase, extra, ref_cycles, rst_fall=None, carrier_on=True, refdet=False, stop_high=False,
         disturbed=False, saved=SAVED, frequency=F_VCO, scale=1.0, loop_open=None, loop_drop=None, rst_rise=None,
         trim=None, warm=None, swing=None):
    """A deck's circuit, the tank at swing (V pp differential). With loop_open the phase loop runs until then, or
    with trim (a slope) the trimming loop from TRIM_CLOSE; with warm (node values) the deck starts from them."""
    vdd = corner.vdd
    if disturbed:
        lines = [ref_source(ref_cycles, stop_high, "tone0")] + disturbance(vdd)
        lines.append("RS tone%d ref 50" % len(REF_TONES))
    else:
        lines = ["VDD vdd 0 %g" % vdd, ref_source(ref_cycles, stop_high), "RS src ref 50"]
    lines += ["VREG vreg 0 %g" % VREG,
              "X0 vreg 0 tp tn sp sn vcobuf",
              "X1 vdd 0 ref ckr cks0 cks1 refbuf",
              "X2 vdd 0 sp sn cks0 cks1 vap van vbp vbn sspd",
              "X3 vdd 0 sp sn cks0 cks1 rst flag cmp lockdet"]
    lines.append("X4 vdd 0 ckr lost refdet" if refdet else "RLOST lost 0 1meg")
    loop = False if loop_open is None else "v(phase)" if trim is not None else True
    lines += carrier(phase, extra, carrier_on, frequency, scale, loop, loop_drop, swing)
    if trim is not None:
        lines += phase_trim(vdd, TRIM_CLOSE, loop_open, trim)
    elif loop_open is not None:
        lines += phase_loop(vdd, loop_open)
    lines += ["CAP vap 0 5f", "CAN van 0 5f", "CBP vbp 0 5f", "CBN vbn 0 5f",
              "CS0 cks0 0 30f", "CS1 cks1 0 30f", "CR ckr 0 15f",
              "CF flag 0 5f", "CC cmp 0 5f", "CL lost 0 5f"]
    if rst_fall is None:
        lines.append("VRST rst 0 %g" % vdd)
    elif rst_rise is None:
        lines.append("VRST rst 0 PWL(0 %g %.12g %g %.12g 0)" % (vdd, rst_fall - 50e-12, vdd, rst_fall))
    else:
        lines.append("VRST rst 0 PWL(0 %g %.12g %g %.12g 0 %.12g 0 %.12g %g)" % (vdd, rst_fall - 50e-12, vdd, rst_fall,
                                                                              rst_rise, rst_rise + 50e-12, vdd))
    if warm is not None:
        lines += warm_ic(warm)
    lines.append(".save " + " ".join("v(%s)" % node for node in saved))
    return "\n".join(lines)


def deck(corner, name, body_text, stop, max_step=None, saved=SAVED, transient_op=True):
    """A deck and its folder; its operating point comes from a 300 ns transient from zero (failure note 37) on
    COLD_OP_STEP with vcobuf's start, or with transient_op False from the .ic nodes that pin a warm start."""
    operating_point = []
    if transient_op:
        body_text, line = cold_start(body_text)
        operating_point = [line]
    control = "\n".join(operating_point + [
        "tran 1p %.12g 0 %.12g" % (stop, max_step or MAX_STEP),
        "rusage all",
        "wrdata %s.txt %s" % (name, " ".join("v(%s)" % node for node in saved)),
    ])
    text = sim.deck_text(corner, "lockdet bench: " + name, body_text, control=control)
    return os.path.join(corner.folder, name), text


def waves(corner, name, saved=SAVED):
    columns = sim.read_columns(os.path.join(corner.folder, name, name + ".txt"), len(saved))
    return columns[0], dict(zip(saved, columns[1:]))


def deck_cpu(corner, names):
    """Each deck's analysis time from its log, printed; a log without it fails."""
    total = 0.0
    for name in names:
        with open(os.path.join(corner.folder, name, "ngspice.log"), errors="replace") as handle:
            found = [line for line in handle if line.startswith("Total analysis time (seconds) =")]
        if not found:
            raise sim.SimulationError("%s: no analysis time in the log" % name)
        seconds = float(found[-1].split("=")[1])
        total += seconds
        print("%s: %.0f s CPU" % (name, seconds), file=sys.stderr)
    return total


def crossings(t, v, level, rising):
    return measure.crossings(t, v, level, rising)


class Sampler:
    """Values of a waveform at given times, for increasing times."""

    def __init__(self, t):
        self.t = t

    def at(self, v, when):
        k = bisect.bisect_left(self.t, when)
        if k == 0 or k >= len(self.t):
            raise sim.SimulationError("no sample at %g s" % when)
        t = self.t
        return v[k - 1] + (when - t[k - 1]) * (v[k] - v[k - 1]) / (t[k] - t[k - 1])


def held(t, w, clock, plus, minus, vdd, after, common=False, before=None):
    """(edge, held value) 1 ns after each falling edge of a bank's clock from `after` on: the differential sample,
    or with common the common mode."""
    sampler = Sampler(t)
    out = []
    for edge in crossings(t, w[clock], vdd / 2, False):
        if edge > after and edge + 1e-9 < t[-1] and (before is None or edge < before):
            p, n = sampler.at(w[plus], edge + 1e-9), sampler.at(w[minus], edge + 1e-9)
            out.append((edge, (p + n) / 2 if common else p - n))
    return out


def fit_bank(samples, offset):
    """Least-squares v = a sin(psi) + b cos(psi) + c over (t, v) pairs, psi = 2 pi offset t."""
    rows = [(math.sin(2 * math.pi * offset * e), math.cos(2 * math.pi * offset * e), 1.0, v) for e, v in samples]
    if len(rows) < 4:
        raise sim.SimulationError("scan: %d samples to fit, need 4" % len(rows))
    normal = [[sum(r[i] * r[j] for r in rows) for j in range(3)] for i in range(3)]
    right = [sum(r[i] * r[3] for r in rows) for i in range(3)]
    for col in range(3):
        pivot = max(range(col, 3), key=lambda r: abs(normal[r][col]))
        normal[col], normal[pivot] = normal[pivot], normal[col]
        right[col], right[pivot] = right[pivot], right[col]
        for r in range(3):
            if r != col:
                factor = normal[r][col] / normal[col][col]
                normal[r] = [x - factor * y for x, y in zip(normal[r], normal[col])]
                right[r] -= factor * right[col]
    return [right[i] / normal[i][i] for i in range(3)]
