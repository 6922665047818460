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
WINDOW_CYCLES = 340           # T_win = 1.7 us, the logic's WIN reset
T_WIN = WINDOW_CYCLES * T_REF
FLAG_COUNT = 16               # 2^(N-1) toggles, N = 5

# The logic holds RST for one clock between windows and samples FLAG at the clock edge that raises RST again, so the
# chain counts for the whole T_win and a toggle counts if FLAG rises before that edge.
COUNT_SPAN = T_WIN
RELEASE_GUARD = 1e-9          # a toggle this soon after RST falls counts as missed
SWEEP_STEP = 0.5e-9           # release times swept over one beat period

# A fixed step limit of T_vco/16 on a grid that divides T_ref: every cycle is integrated alike, so the in-lock
# state is periodic and short decks stand for a whole window. T_vco/8 moved the held samples by 10 mV and T_vco/32 by
# 0.4 mV against this step; the breakpoint windows used before scattered them by +-30 mV from edge to edge. T_vco/8
# also gave the 12.5 MHz beat two CMP rises a period at typ, against one at this step.
MAX_STEP = T_VCO / 16
LOSS_STEP = 40e-12            # carrier off: eight points a cycle of the 3.17 GHz tone

# TP/TN: the tank at the vco bench's swing (tank_vpp_diff) and at VREG; vcobuf's bases draw little from it.
VREG = 2.5
TANK_VPP_DIFF = {"ss": 1.018, "typ": 1.069, "ff": 1.100}

RELEASE_CYCLES = 4            # RST falls this many cycles after the count deck's start
T_RELEASE = RELEASE_CYCLES * T_REF
# SCANS, which the model bench runs for its fits
SCAN_OFFSET = F_REF / 64      # pi/32 of carrier phase an edge
SCAN_CYCLES = 24
SCAN_FIT_FROM = 4             # first scan cycle used in the fit

QUIET_SPAN = 60e-9            # in lock after RST falls
SETTLED_MV = 1.0              # largest change of a held sample over the last period pair
KICK_RAD = 0.3                # carrier phase step for one sample
KICK_RAMP = 1e-9
CKS_FALL = 0.43e-9            # CKS0 after REF's even rising edges; a bank A edge must fall within 0.5 ns of it

# PHASE LOOP
# The lock deck finds the in-lock phase from any phase. Each of sspd's banks is copied onto an ideal 1 pF hold while
# it holds. Bank B's first sample is taken a quarter turn ahead of bank A's, so the two holds give the phase as an
# angle at QUAD_TAKE, and the carrier turns back by it at once. Then the phase integrates the sum of both holds over
# their amplitude and comes to rest where the banks' mean sample is zero. The loop opens as RST falls, so the quiet
# stretch, the kick and the step see one fixed phase.
# The held samples drift from the operating point through the whole deck (at ss 2.5 mV in 10 ns at 30 ns, 0.3 mV at
# 110 ns), so the banks' mean may end the quiet stretch LOCK_TOLERANCE from zero (0.028 rad at ss).
QUAD_TAKE = 8.5e-9            # between bank B's first sample and bank A's second at every corner
LOOP_CLOSE = 18e-9            # 1.5 ns after bank B's second sample
HOLD_GAIN = 5e-3              # siemens into 1 pF, 0.2 ns while a bank holds
# Each bank's sample moves the phase for 5 ns against the other bank's older one, so the error follows
# z^2 - (1 - g) z + g = 0 a sample, g = LOOP_GAIN 5 ns A_s / amplitude: about 0.17, where |z| is least, 0.41.
LOOP_GAIN = 3.4e7             # rad/s per unit of the two holds over their amplitude
LOCK_RELEASE = 59e-9          # the loop opens and RST falls; a bank A edge follows the quiet stretch by 2.4 ns
LOCK_TOLERANCE = 0.04         # rad left between the banks' mean sample and zero
STEP_RAD = 0.2                # phase step below lock that gives A_s
STEP_SAMPLES = 3              # each bank's third sample after the step is read

BEATS = (("8p3", F_REF / 24), ("10", F_REF / 20), ("12p5", F_REF / 16), ("20", F_REF / 10))   # f_th = 10 MHz

# The chain's count to FLAG is shown on a carrier at f_ref - 20 MHz, which the banks alias to a 20 MHz beat: the
# chain sees the same toggles at a fraction of the 6.4 GHz deck's steps. The carrier is scaled by A_s over SP's peak
# at 6.4 GHz, which puts the held beat near A_s volts, the size of a 6.4 GHz beat's.
COUNT_BEAT = F_REF / 10
COUNT_STEP = 250e-12          # at 500 ps FLAG never rose at typ; 250 ps puts it within 0.01 % of 100 ps
START_SETTLE = 20e-9          # from the start, before the first beat's period and the count's train
BEAT_SETTLE = 5e-9            # after each change of the beat
TRAIN_TOLERANCE = 1e-9

SAVED = ["ref", "cks0", "cks1", "vap", "van", "vbp", "vbn", "cmp", "flag",
         "x3.ha_p", "x3.ha_n", "x3.hb_p", "x3.hb_n", "sp", "sn"]
LOCK_SAVED = SAVED + ["phase", "coarse", "size"]
LOSS_SAVED = ["ref", "ckr", "cks0", "cks1", "lost"]

# REFERENCE-LOSS DISTURBANCE
# In series with REF's generator, 30 mV pp at 37 MHz stands for board noise and ground bounce (above refbuf's 13 MHz
# input corner, so it reaches the first gate whole), and 30 mV pp at 3.17 GHz for the chip's clocks coupled onto the
# pad: 10 fF from a 1 V pp clock into 50 ohm is about 10 mV pp, taken three times, off the 16th harmonic so that it
# slides across the REF edges. VDD carries the ripple row's 50 mV pp at 50 MHz.
REF_TONES = [(0.03, 37e6), (0.03, 3.17e9)]                     # (V pp, Hz)
VDD_RIPPLE = (0.05, 50e6)                                      # (V pp, Hz)
LOSS_DECKS = (("refstop", 24, False), ("refhigh", 8, True))    # (deck, REF rising edges, stopped high)
LOSS_SPAN = 70e-9             # run on after the last REF rising edge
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


def carrier(corner, phase, extra=(), on=True, frequency=F_VCO, scale=1.0, loop=False):
    """TP/TN: sin(2 pi f t + phase + extra(t)) a side, started at a zero crossing so that no offset is left on
    the coupling capacitors; extra is a list of (time, phase) corners, held past the last. With loop the phase loop's
    node is added to the phase."""
    if not on:
        return ["VTP tp 0 %g" % VREG, "VTN tn 0 %g" % VREG]
    peak = TANK_VPP_DIFF[corner.name] / 4 * scale
    delay = (-phase / (2 * math.pi * frequency)) % (1 / frequency)
    points = list(extra) or [(0.0, 0.0)]
    if points[0][0] > 0:
        points.insert(0, (0.0, points[0][1]))
    points.append((points[-1][0] + 1.0, points[-1][1]))
    table = ", ".join("%.12g, %.12g" % point for point in points)
    wave = "u(time - %.12g) * sin(%.12g * (time - %.12g) + pwl(time, %s)%s)" % (
        delay, 2 * math.pi * frequency, delay, table, " + v(phase) - v(coarse)" if loop else "")
    return ["BTP tp 0 V = %g + %.6g * %s" % (VREG, peak, wave), "BTN tn 0 V = %g - %.6g * %s" % (VREG, peak, wave)]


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


def quadrature_corners():
    """Phase corners that put bank B's first sample a quarter turn ahead of bank A's."""
    edge = REF_EDGE + CKS_FALL + T_REF
    return [(0.0, 0.0), (edge - 3e-9, 0.0), (edge - 2e-9, math.pi / 2), (edge + 1e-9, math.pi / 2),
            (edge + 2e-9, 0.0)]


def ramp(offset):
    """Phase corners of a carrier offset by `offset` Hz from the start."""
    return [(0.0, 0.0), (1.0, 2 * math.pi * offset)]


def body(corner, phase, extra, ref_cycles, rst_fall=None, carrier_on=True, refdet=False, stop_high=False,
         disturbed=False, saved=SAVED, frequency=F_VCO, scale=1.0, loop_open=None):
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
    lines += carrier(corner, phase, extra, carrier_on, frequency, scale, loop_open is not None)
    if loop_open is not None:
        lines += phase_loop(vdd, loop_open)
    lines += ["CAP vap 0 5f", "CAN van 0 5f", "CBP vbp 0 5f", "CBN vbn 0 5f",
              "CS0 cks0 0 30f", "CS1 cks1 0 30f", "CR ckr 0 15f",
              "CF flag 0 5f", "CC cmp 0 5f", "CL lost 0 5f"]
    if rst_fall is None:
        lines.append("VRST rst 0 %g" % vdd)
    else:
        lines.append("VRST rst 0 PWL(0 %g %.12g %g %.12g 0)" % (vdd, rst_fall - 50e-12, vdd, rst_fall))
    lines.append(".save " + " ".join("v(%s)" % node for node in saved))
    return "\n".join(lines)


def deck(corner, name, body_text, stop, max_step=None, saved=SAVED):
    control = "\n".join([
        "optran 0 0 0 1n 300n 0",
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


def clock_figures(t, w, vdd, start):
    """CKS0's and CKS1's mean falling-edge delay after REF_EDGE, modulo two REF periods, and their slowest 20-80 %
    edge, from start on."""
    delays = []
    for clock in ("cks0", "cks1"):
        falls = [x for x in crossings(t, w[clock], vdd / 2, False) if x > start]
        if not falls:
            raise sim.SimulationError("no CKS falling edge")
        delays.append(sum((x - REF_EDGE) % (2 * T_REF) for x in falls) / len(falls))
    if abs(abs(delays[1] - delays[0]) - T_REF) > 0.2e-9:
        raise sim.SimulationError("CKS0 and CKS1 do not fall on alternate REF edges")

    low, high = 0.2 * vdd, 0.8 * vdd
    slowest = 0.0
    for clock in ("cks0", "cks1"):
        for a_level, b_level, rising in ((low, high, True), (high, low, False)):
            starts = [x for x in crossings(t, w[clock], a_level, rising) if x > start]
            ends = [x for x in crossings(t, w[clock], b_level, rising) if x > start]
            if len(starts) < 2 or not ends:
                raise sim.SimulationError("no CKS edge")
            end = min((x for x in ends if x > starts[-1]), default=None)
            if end is None:
                end = min(x for x in ends if x > starts[-2])
                slowest = max(slowest, end - starts[-2])
            else:
                slowest = max(slowest, end - starts[-1])
    return delays, slowest


def scan_figures(corner, name, offset):
    """A_s, the in-lock phase and the sampling instants from a scan deck."""
    t, w = waves(corner, name)
    vdd = corner.vdd
    start = REF_EDGE + SCAN_FIT_FROM * T_REF - 0.1e-9
    bank_a = held(t, w, "cks0", "vap", "van", vdd, start)
    bank_b = held(t, w, "cks1", "vbp", "vbn", vdd, start)
    a_fit, b_fit = fit_bank(bank_a, offset), fit_bank(bank_b, offset)
    mean = [(x + y) / 2 for x, y in zip(a_fit, b_fit)]
    radius = math.hypot(mean[0], mean[1])
    if radius < 0.02:
        raise sim.SimulationError("%s: held amplitude %.3f V, the banks do not sample" % (name, radius))
    angle = math.atan2(mean[1], mean[0])
    if abs(mean[2]) >= radius:
        raise sim.SimulationError("%s: bank offset %.3f V exceeds the amplitude" % (name, mean[2]))
    lock = math.asin(-mean[2] / radius) - angle
    slope = radius * math.cos(math.asin(-mean[2] / radius))
    skew = (math.atan2(b_fit[1], b_fit[0]) - math.atan2(a_fit[1], a_fit[0]) + math.pi) % (2 * math.pi) - math.pi
    print("%s fit: bank A %.3f sin + %.3f cos + %.4f, bank B %.3f sin + %.3f cos + %.4f, lock phase %.3f rad"
          % tuple([name] + a_fit + b_fit + [lock]), file=sys.stderr)

    delays, slowest = clock_figures(t, w, vdd, start)

    common = ([v for e, v in held(t, w, "cks0", "vap", "van", vdd, start, common=True)] +
              [v for e, v in held(t, w, "cks1", "vbp", "vbn", vdd, start, common=True)])
    rows = [(t[k], w["sp"][k] - w["sn"][k]) for k in range(len(t)) if t[k] > start]
    sine = fit_bank(rows, F_VCO + offset)
    return {"slope": slope, "lock": lock, "delays": delays, "edge": slowest, "skew": skew / (2 * math.pi * F_VCO),
            "cm": (min(common), max(common)), "sp_vpp": 2 * math.hypot(sine[0], sine[1])}


def beat_schedule():
    """The beat deck's segments (name, beat, begin, stop) and its carrier's phase corners: the first beat settles for
    START_SETTLE, each later one for BEAT_SETTLE, and each is then measured over one whole beat period from begin;
    the phase runs on continuously."""
    segments, corners, start, phase = [], [], 0.0, 0.0
    for name, beat in BEATS:
        begin = start + (BEAT_SETTLE if segments else START_SETTLE)
        stop = begin + 1 / beat
        segments.append((name, beat, begin, stop))
        corners.append((start, phase))
        phase += 2 * math.pi * beat * (stop - start)
        start = stop
    corners.append((start, phase))
    return segments, corners


def trip_levels(t, w, vdd, rises):
    """The replica's held sample that each CMP rise answered: the last sampling edge before it, either bank."""
    edges = sorted([(e, v) for e, v in held(t, w, "cks0", "x3.ha_p", "x3.ha_n", vdd, 0.0)] +
                   [(e, v) for e, v in held(t, w, "cks1", "x3.hb_p", "x3.hb_n", vdd, 0.0)])
    levels = []
    for rise in rises:
        before = [v for e, v in edges if e < rise]
        if before:
            levels.append(before[-1])
    return levels


def sweep(name, offsets, period, flag_delay):
    """Worst and best window counts over one beat period of release times."""
    counts = [c for _, c in measure.window_counts(offsets, period, COUNT_SPAN - flag_delay, RELEASE_GUARD,
                                                  SWEEP_STEP)]
    worst, best = min(counts), max(counts)
    short = len([c for c in counts if c < FLAG_COUNT])
    print("%s MHz beat: %d toggles a period, %d to %d in a window over the phases, %d of %d phases under %d"
          % (name, len(offsets), worst, best, short, len(counts), FLAG_COUNT), file=sys.stderr)
    return worst, best


def lock_schedule():
    """The lock deck's times: the end of the quiet stretch, the kicked bank A edge after it, the start of the step
    below lock once the kick's samples are held, and the stop after each bank's STEP_SAMPLES-th sample at the step."""
    end = LOCK_RELEASE + QUIET_SPAN
    kick = min(x for x in (REF_EDGE + CKS_FALL + 2 * k * T_REF for k in range(400)) if x > end + 2e-9)
    step = kick + LOGIC_CYCLE + 1.2e-9
    stop = kick + (STEP_SAMPLES + 1) * LOGIC_CYCLE + 1.5e-9
    return end, kick, step, stop


def lock_job(corner):
    """The loop finds lock from any phase and opens as RST falls; after the quiet stretch one bank A sample is kicked by
    KICK_RAD for the carried share, and then the phase steps STEP_RAD below lock for A_s."""
    end, kick, step, stop = lock_schedule()
    extra = quadrature_corners() + [(kick - 2 * KICK_RAMP, 0.0), (kick - KICK_RAMP, KICK_RAD),
                                    (kick + KICK_RAMP, KICK_RAD), (kick + 2 * KICK_RAMP, 0.0), (step, 0.0),
                                    (step + KICK_RAMP, -STEP_RAD)]
    text = body(corner, 0.0, extra, int(stop / T_REF) + 2, rst_fall=LOCK_RELEASE, saved=LOCK_SAVED,
                loop_open=LOCK_RELEASE)
    return deck(corner, "lock", text, stop, saved=LOCK_SAVED)


def step_slope(at_lock, stepped, step):
    """A_s from the banks' samples in lock and after a phase step of `step` below it: the mean's fall over the step.
    A rise, or a fall too small to be a sample, fails: the loop then rests on the falling side or the banks do not
    sample."""
    if not at_lock or len(at_lock) != len(stepped) or step <= 0:
        raise sim.SimulationError("step_slope: %d and %d bank samples, step %g rad" % (len(at_lock), len(stepped), step))
    slope = (sum(at_lock) - sum(stepped)) / len(at_lock) / step
    if slope < 0.02:
        raise sim.SimulationError("step_slope: %.4g V/rad, the loop does not rest on the rising side" % slope)
    return slope


def lock_residual(bank_means, slope, tolerance):
    """Phase left between the banks' mean sample and zero, in rad; fails beyond tolerance."""
    if not bank_means or slope <= 0:
        raise sim.SimulationError("lock_residual: no bank samples or no slope")
    residual = sum(bank_means) / len(bank_means) / slope
    if abs(residual) > tolerance:
        raise sim.SimulationError("lock_residual: the loop left %.4f rad, more than %.4f" % (residual, tolerance))
    return residual


def lock_figures(corner):
    t, w = waves(corner, "lock", LOCK_SAVED)
    vdd = corner.vdd
    half = vdd / 2
    release = LOCK_RELEASE
    end, kick, step, stop = lock_schedule()
    sampler = Sampler(t)
    if abs(w["phase"][0]) > 1e-6:
        raise sim.SimulationError("lock: the loop's phase starts at %g rad, not 0" % w["phase"][0])
    phase = sampler.at(w["phase"], release) - sampler.at(w["coarse"], release)
    rises = [x for x in crossings(t, w["cmp"], half, True) if release < x <= end]
    flag_rises = [x for x in crossings(t, w["flag"], half, True) if release < x <= end]

    # SETTLED STRETCH
    last, before = (end - 2 * LOGIC_CYCLE, end), (end - 4 * LOGIC_CYCLE, end - 2 * LOGIC_CYCLE)
    pairs = (("cks0", "x3.ha_p", "x3.ha_n"), ("cks1", "x3.hb_p", "x3.hb_n"),
             ("cks0", "vap", "van"), ("cks1", "vbp", "vbn"))
    stretch = {}
    for clock, plus, minus in pairs:
        for span in (last, before):
            stretch[(plus, span)] = [v for e, v in held(t, w, clock, plus, minus, vdd, span[0], before=span[1])]
    change = max(measure.settled_change(stretch[(plus, before)], stretch[(plus, last)], SETTLED_MV * 1e-3)
                 for _, plus, _ in pairs)
    all_rises = crossings(t, w["cmp"], half, True)
    toggles = measure.quiet_window_toggles(all_rises, crossings(t, w["flag"], half, True), release, QUIET_SPAN,
                                           T_WIN, LOGIC_CYCLE)
    per_cycle = len([x for x in rises if x > end - LOGIC_CYCLE])
    print("quiet: %d CMP rises and %d FLAG rises in %.0f ns after RST, %d in the last logic cycle, held samples "
          "within %.2f mV of the period before" % (len(rises), len(flag_rises), QUIET_SPAN * 1e9, per_cycle,
                                                    change * 1e3), file=sys.stderr)
    replica = [abs(v) for v in stretch[("x3.ha_p", last)] + stretch[("x3.hb_p", last)]]
    bank_a, bank_b = stretch[("vap", last)], stretch[("vbp", last)]
    means = [sum(bank_a) / len(bank_a), sum(bank_b) / len(bank_b)]

    # LOCK POINT AND A_S
    stepped = []
    for clock, plus, minus in (("cks0", "vap", "van"), ("cks1", "vbp", "vbn")):
        after = held(t, w, clock, plus, minus, vdd, step)
        if len(after) < STEP_SAMPLES:
            raise sim.SimulationError("lock: %d samples of %s after the step, need %d" % (len(after), plus,
                                                                                         STEP_SAMPLES))
        stepped.append(after[STEP_SAMPLES - 1][1])
    slope = step_slope(means, stepped, STEP_RAD)
    residual = lock_residual(means, slope, LOCK_TOLERANCE)
    print("lock: loop opened at %.4f rad, %.4f rad from the banks' zero; A_s %.4f V/rad over a %.2f rad step "
          "(bank samples %s mV, then %s mV)" % (phase, residual, slope, STEP_RAD,
                                               " ".join("%.2f" % (v * 1e3) for v in means),
                                               " ".join("%.2f" % (v * 1e3) for v in stepped)), file=sys.stderr)

    # CARRIED SHARE
    # The next sample is the other bank's, 5 ns later; a bank also dumps its held charge onto xp when it starts to
    # track again, so the kick reaches that bank's own next sample, 10 ns later.
    shares = {}
    for key, (plus_a, minus_a, plus_b, minus_b) in (("sspd", ("vap", "van", "vbp", "vbn")),
                                                    ("lockdet", ("x3.ha_p", "x3.ha_n", "x3.hb_p", "x3.hb_n"))):
        a = held(t, w, "cks0", plus_a, minus_a, vdd, kick - LOGIC_CYCLE - 1e-9, before=step)
        b = held(t, w, "cks1", plus_b, minus_b, vdd, kick - T_REF - 1e-9, before=step)
        if len(a) < 3 or len(b) < 2 or abs(a[1][0] - kick) > 0.5e-9:
            raise sim.SimulationError("lock: no bank A edge at the kick, or too few samples after it")
        shares[key] = (measure.carried_share(a[0][1], a[1][1], b[0][1], b[1][1], 0.01),
                       measure.carried_share(a[0][1], a[1][1], a[0][1], a[2][1], 0.01))

    # CLOCKS AND SP
    delays, edge = clock_figures(t, w, vdd, release)
    rows = [(t[k], w["sp"][k] - w["sn"][k]) for k in range(len(t)) if release < t[k] < end]
    sine = fit_bank(rows, F_VCO)
    return {"toggles": toggles, "flag": 1 if flag_rises else 0, "replica": max(replica),
            "half_rate": abs(means[0] - means[1]) / 2, "shares": shares, "slope": slope, "phase": phase,
            "delays": delays, "edge": edge, "sp_vpp": 2 * math.hypot(sine[0], sine[1])}


def beat_figures(corner, flag_delay):
    """Window counts and trip levels of every beat, and from the first beat, which sweeps every phase, the held
    common mode and the skew between the banks' sampling instants."""
    t, w = waves(corner, "beats")
    vdd = corner.vdd
    segments, _ = beat_schedule()
    rises = crossings(t, w["cmp"], vdd / 2, True)
    found = {}
    for name, beat, begin, stop in segments:
        period = 1 / beat
        offsets = measure.train_offsets(rises, begin, period, 1, TRAIN_TOLERANCE)
        found[name] = sweep(name, offsets, period, flag_delay)

    name, beat, begin, stop = segments[0]
    fits, common = [], []
    for clock, plus, minus in (("cks0", "vap", "van"), ("cks1", "vbp", "vbn")):
        fits.append(fit_bank(held(t, w, clock, plus, minus, vdd, begin, before=stop), beat))
        common += [v for e, v in held(t, w, clock, plus, minus, vdd, begin, common=True, before=stop)]
    skew = (math.atan2(fits[1][1], fits[1][0]) - math.atan2(fits[0][1], fits[0][0]) + math.pi) % (2 * math.pi) - math.pi
    trips = trip_levels(t, w, vdd, [x for x in rises if x > segments[0][2]])
    return found, trips, {"skew": skew / (2 * math.pi * F_VCO), "cm": (min(common), max(common))}


def count_figures(corner):
    """The chain at a 20 MHz beat: CMP rises from RST release to FLAG, and FLAG's time after RST and after the last
    of them."""
    t, w = waves(corner, "count")
    half = corner.vdd / 2
    period = 1 / COUNT_BEAT
    rises = crossings(t, w["cmp"], half, True)
    flag_rises = [x for x in crossings(t, w["flag"], half, True) if x > T_RELEASE]
    until = flag_rises[0] if flag_rises else t[-1]
    counted = [x for x in rises if T_RELEASE < x <= until]
    flag_delay = until - counted[-1] if flag_rises and counted else 0.0
    periods = int((t[-1] - T_RELEASE - START_SETTLE) / period)
    offsets = measure.train_offsets(rises, T_RELEASE + START_SETTLE, period, periods, TRAIN_TOLERANCE)
    print("count: %d CMP rises to FLAG, FLAG %s, %.2f ns after the last of them; train periodic over %d periods"
          % (len(counted), "up" if flag_rises else "never up", flag_delay * 1e9, periods), file=sys.stderr)
    if len(offsets) != 1:
        raise sim.SimulationError("count: %d CMP rises a beat period, expected one" % len(offsets))
    return {"count": len(counted), "flag_time": (until - T_RELEASE) if flag_rises else None, "flag_delay": flag_delay}


def loss_jobs(corner):
    """The reference-loss decks: REF stopped low and high, with the disturbance, and refdet on CKR."""
    jobs = []
    for name, cycles, high in LOSS_DECKS:
        stop = REF_EDGE + (cycles - 1) * T_REF + LOSS_SPAN
        jobs.append(deck(corner, name, body(corner, 0.0, (), cycles, carrier_on=False, refdet=True, stop_high=high,
                                            disturbed=True, saved=LOSS_SAVED),
                         stop, LOSS_STEP, LOSS_SAVED))
    return jobs


def loss_figures(corner):
    """Per loss deck: (REF_LOST delay, late CKR edges, false flag while running); the late CKS edges are printed."""
    half = corner.vdd / 2
    found = {}
    for name, cycles, high in LOSS_DECKS:
        t, w = waves(corner, name, LOSS_SAVED)
        delay, late, false_flag = measure.loss_response(t, w["ref"], w["ckr"], w["lost"], half, LOSS_GUARD)
        last = REF_EDGE + (cycles - 1) * T_REF
        sampling = sum(len([x for x in crossings(t, w[clock], half, True) if x > last + LOSS_GUARD])
                       for clock in ("cks0", "cks1"))
        print("%s: REF_LOST %.1f ns after the last REF edge, %d CKR and %d CKS rising edges after it"
              % (name, delay * 1e9, late, sampling), file=sys.stderr)
        found[name] = (delay, late, false_flag)
    return found


def run():
    corner = sim.Corner()

    # LOCK, BEATS AND LOSS
    segments, beat_corners = beat_schedule()
    beat_stop = segments[-1][3]
    jobs = [lock_job(corner),
            deck(corner, "beats", body(corner, 0.0, beat_corners, int(beat_stop / T_REF) + 2), beat_stop)]
    jobs += loss_jobs(corner)
    sim.run_decks(jobs)
    lock = lock_figures(corner)
    loss = loss_figures(corner)

    # COUNT: the chain to FLAG, its carrier scaled by the lock deck's A_s
    count_stop = T_RELEASE + FLAG_COUNT / COUNT_BEAT + 15e-9
    count_job = deck(corner, "count", body(corner, 0.0, (), int(count_stop / T_REF) + 2, rst_fall=T_RELEASE,
                                           frequency=F_REF - COUNT_BEAT, scale=lock["slope"] / (lock["sp_vpp"] / 2)),
                     count_stop, COUNT_STEP)
    sim.run_decks([count_job])
    count = count_figures(corner)
    beats, trips, sampling = beat_figures(corner, count["flag_delay"])
    spent = deck_cpu(corner, [os.path.basename(folder) for folder, _ in jobs + [count_job]])
    print("all decks: %.0f s CPU" % spent, file=sys.stderr)

    if not trips:
        raise sim.SimulationError("beats: CMP never rose")
    counted = count["count"] == FLAG_COUNT and count["flag_time"] is not None
    sim.report("as_v_per_rad", lock["slope"])
    sim.report("sp_vpp_diff", lock["sp_vpp"])
    sim.report("held_cm_min_v", sampling["cm"][0])
    sim.report("held_cm_max_v", sampling["cm"][1])
    sim.report("cks_edge_ps", lock["edge"] * 1e12)
    sim.report("cks_skew_ps", (lock["delays"][1] % T_REF - lock["delays"][0] % T_REF) * 1e12)
    sim.report("sample_skew_ps", sampling["skew"] * 1e12)
    for key in ("sspd", "lockdet"):
        sim.report("carry_%s_pct" % key, lock["shares"][key][0] * 100)
        sim.report("carry_%s_bank_pct" % key, lock["shares"][key][1] * 100)
    sim.report("lock_sample_mv", lock["replica"] * 1e3)
    sim.report("trip_min_mv", min(trips) * 1e3)
    sim.report("half_rate_mv", lock["half_rate"] * 1e3)
    sim.report("lock_toggles", lock["toggles"])
    sim.report("flag_quiet", lock["flag"])
    sim.report("count_to_flag", count["count"])
    if count["flag_time"] is not None:
        sim.report("flag_time_us", count["flag_time"] * 1e6)
    for name, _ in BEATS:
        worst, best = beats[name]
        sim.report("toggles_%smhz" % name, worst)
        sim.report("toggles_%smhz_best" % name, best)
    for name in ("10", "12p5", "20"):
        sim.report("flag_%smhz" % name, 1 if counted and beats[name][0] >= FLAG_COUNT else 0)
    sim.report("flag_8p3mhz", 0 if counted and beats["8p3"][1] < FLAG_COUNT else 1)
    sim.report("refdet_flag_ns", loss["refstop"][0] * 1e9)
    sim.report("refdet_high_ns", loss["refhigh"][0] * 1e9)
    sim.report("ckr_parked_edges", sum(late for delay, late, false_flag in loss.values()))
    sim.report("refdet_false", 1 if any(false_flag for delay, late, false_flag in loss.values()) else 0)


if __name__ == "__main__":
    sim.main(run)
