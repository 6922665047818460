"""Lock detector, sampler and reference path bench.

Measures, on transistors, refbuf + sspd + lockdet + refdet: the sampled gain A_s at sspd's held outputs, the
sampling edges, lockdet over one window in lock and at beats of 10 and 20 MHz, and refdet with the reference running
and stopped. No block is a stand-in. REF is a 0.8 V pp trapezoid with 100 ps edges from 50 ohm. SP/SN stand for
vcobuf's outputs: sine sources at 1.70 V DC through 150 ohm a side (the follower's 1/gm and its 100 ohm series
resistor), set to 0.63 / 0.70 / 0.78 V pp differential at ss / typ / ff on the 90 fF a side that vcobuf was
measured with, plus 8 fF of vcobuf's output wire; the samplers' real load then sets the level on SP/SN, which is
printed. sspd's held outputs carry 5 fF each (gmpump's gates); CKS0 and CKS1 carry sspd, lockdet and 30 fF for the
pump's bank select and the logic clock; CKR carries 15 fF for the PFD, and refdet in the loss decks; FLAG, CMP
and REF_LOST carry 5 fF.

Decks, each started with the carrier at a zero crossing so that no offset is left on the coupling capacitors, and
each from a transient operating point (the hold nodes float in DC):
  scan     the carrier 3.125 MHz above 6.4 GHz, so the held samples step by pi/32 an edge: A_s, the in-lock phase,
           the sampling instants and edges, each bank's fit
  scanlow  the same 3.125 MHz below: the held sample lags the carrier's phase by about one edge (the coupling and
           re-bias networks remember the last sample), so the in-lock phase and A_s are the means of the two scans
  quiet    one window of 320 reference cycles in lock, RST released after 8 cycles
  beat10   a 10 MHz beat, the held sample rising through zero 10 ns after RST; run for 15.5 beat periods, and
  beat20   for a whole window only if FLAG has not risen by then (the same at 20 MHz)
  refstop  REF stopped low after 24 cycles, SP/SN at DC, with the disturbance below; refdet is in the loss decks only
  refhigh  the same with REF stopped high after 8 cycles
The time step is fine only where the carrier is sampled: a bench-only PWL source on its own node sets breakpoints
every 25 ps from 150 ps before each sampling edge to 50 ps after it, with the edges' delay from REF taken from the
scan deck (which uses a window from 0.1 to 0.9 ns after each REF edge). Elsewhere the truncation-error control sets
the step, about 50 ps with the carrier on.

The two loss decks carry a disturbance for noise and coupling, on from the start and well below REF's 0.8 V pp.
In series with REF's generator, 30 mV pp at 37 MHz stands for board noise on the reference line and the bounce
between the chip's ground and the source's return; it lies above the 13 MHz corner of refbuf's input coupling, so
it reaches the first gate whole. 30 mV pp at 3.17 GHz stands for the chip's own clocks coupled onto the pad and bond
wire: 10 fF from a 1 V pp clock into the 50 ohm source gives 2 pi f C R, about 1 % of it or 10 mV pp at 3.2 GHz, and
the tone is three times that, off the 16th harmonic so that it slides across the REF edges. VDD carries 50 mV pp at
50 MHz, the level and top frequency of the specification's ripple row for the 3.3 V input, where the coupled input
no longer follows refbuf's bias. A tone near 6.4 GHz is left out: the tank's swing stays inside the oscillator, and
the tone would halve the time step. These decks take a 40 ps step limit, eight points a cycle of the 3.17 GHz tone.

Figures:
  as_v_per_rad        A_s: slope of the two banks' mean held sample at the in-lock phase, mean of the scans (V/rad)
  sp_vpp_diff         peak-to-peak of v(SP) - v(SN) in the scan deck (V)
  held_cm_min_v       lowest held common mode of sspd's banks in the scan deck (V)
  held_cm_max_v       highest held common mode of sspd's banks in the scan deck (V)
  cks_edge_ps         slowest 20-80 % edge of CKS0/CKS1 at the switches (ps)
  cks_skew_ps         delay of CKS1's falling edge from REF less that of CKS0's (ps)
  sample_skew_ps      bank B's effective sampling instant less bank A's, from the phases of the two banks' fits (ps)
  lock_sample_mv      largest held sample of lockdet's replica banks during the in-lock window (mV)
  half_rate_mv        half the difference of sspd's bank A and bank B mean held samples in lock: the tone at
                      f_ref/2 (mV)
  lock_toggles        CMP rising edges in the window, in lock (count)
  flag_quiet          1 if FLAG rose in the window in lock
  flag_10mhz          1 if FLAG rose within the window at a 10 MHz beat
  flag_time_10mhz_us  time from RST release to FLAG at a 10 MHz beat (us)
  toggles_10mhz       CMP rising edges from RST release to FLAG at a 10 MHz beat (count)
  flag_20mhz          1 if FLAG rose within the window at a 20 MHz beat
  flag_time_20mhz_us  time from RST release to FLAG at a 20 MHz beat (us)
  toggles_20mhz       CMP rising edges from RST release to FLAG at a 20 MHz beat (count)
  refdet_flag_ns      time from the last REF rising edge to REF_LOST, REF stopped low, with the disturbance (ns)
  refdet_high_ns      the same with REF stopped high (ns)
  ckr_parked_edges    CKR rising crossings of VDD/2 later than 1 ns after the last REF rising edge, both loss decks
                      (count)
  refdet_false        1 if REF_LOST failed to clear after start-up or rose again with the reference running (both
                      loss decks)
"""

import math
import os
import sys

import measure
import sim

F_REF = 200e6
T_REF = 1 / F_REF
F_VCO = 32 * F_REF
REF_EDGE = 1.05e-9            # middle of the first REF rising edge
WINDOW_CYCLES = 320           # T_win = 1.6 us
RELEASE_CYCLES = 8            # RST falls this many cycles after the start
SCAN_OFFSET = F_REF / 64      # pi/32 of carrier phase an edge
SCAN_CYCLES = 32
SCAN_FIT_FROM = 4             # first scan cycle used in the fit
BEAT_LEAD = 10e-9             # the held sample rises through zero this long after release
SP_DC = 1.70
SP_VPP_DIFF = {"ss": 0.63, "typ": 0.70, "ff": 0.78}
R_BUF = 150.0
C_VCO_BENCH = 90e-15          # load on which vcobuf's level was measured
BEFORE, AFTER, SPACING = 150e-12, 50e-12, 25e-12
SCAN_WINDOW = (0.1e-9, 0.9e-9)
T_RELEASE = RELEASE_CYCLES * T_REF
T_WIN = WINDOW_CYCLES * T_REF
SAVED = ["ref", "cks0", "cks1", "vap", "van", "vbp", "vbn", "cmp", "flag", "lost",
         "x3.ha_p", "x3.ha_n", "x3.hb_p", "x3.hb_n", "sp", "sn"]
LOSS_SAVED = ["ref", "ckr", "cks0", "cks1", "lost"]
REF_TONES = [(0.03, 37e6), (0.03, 3.17e9)]                     # (V pp, Hz) in series with REF's generator
VDD_RIPPLE = (0.05, 50e6)                                      # (V pp, Hz) on VDD
LOSS_DECKS = (("refstop", 24, False), ("refhigh", 8, True))    # (deck, REF rising edges, stopped high)
LOSS_SPAN = 70e-9             # run on after the last REF rising edge
LOSS_STEP = 40e-12            # eight points a cycle of the 3.2 GHz tone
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
    return "VREF %s 0 PWL(%s)" % (node, " ".join("%.6g %g" % point for point in points))


def disturbance(vdd):
    """Series tones between the REF generator and its 50 ohm, and VDD with its ripple."""
    lines = []
    for k, (vpp, frequency) in enumerate(REF_TONES):
        lines.append("VTONE%d tone%d tone%d SIN(0 %g %g)" % (k, k + 1, k, vpp / 2, frequency))
    lines.append("VRIP vdd 0 SIN(%g %g %g)" % (vdd, VDD_RIPPLE[0] / 2, VDD_RIPPLE[1]))
    return lines


def carrier(corner, frequency, phase, on=True):
    """SP/SN: sin(2 pi f t + phase) a side, delayed to start at a zero crossing."""
    if not on:
        return ["VP vp 0 %g" % SP_DC, "VN vn 0 %g" % SP_DC]
    loss = math.hypot(1.0, 2 * math.pi * F_VCO * R_BUF * C_VCO_BENCH)
    peak = SP_VPP_DIFF[corner.name] / 4 * loss
    delay = (-phase / (2 * math.pi * frequency)) % (1 / frequency)
    return ["VP vp 0 SIN(%g %.6g %.10g %.6g 0 0)" % (SP_DC, peak, frequency, delay),
            "VN vn 0 SIN(%g %.6g %.10g %.6g 0 0)" % (SP_DC, -peak, frequency, delay)]


def step_breaks(instants, spans):
    """Bench-only breakpoint source: PWL corners every SPACING over each span about each instant."""
    times = set()
    for instant in instants:
        for start, end in spans:
            count = int(round((end - start) / SPACING))
            times.update(round(instant + start + k * SPACING, 15) for k in range(count + 1))
    points = " ".join("%.6g %g" % (t, 1e-3 * (k % 2)) for k, t in enumerate(sorted(times)))
    return ["VSTEP step 0 PWL(0 0 %s)" % points, "RSTEP step 0 1k"]


def body(corner, frequency, phase, breaks, ref_cycles, rst=True, carrier_on=True, refdet=True, stop_high=False,
         disturbed=False, saved=SAVED):
    vdd = corner.vdd
    if disturbed:
        lines = [ref_source(ref_cycles, stop_high, "tone0")] + disturbance(vdd)
        lines.append("RS tone%d ref 50" % len(REF_TONES))
    else:
        lines = ["VDD vdd 0 %g" % vdd, ref_source(ref_cycles, stop_high), "RS src ref 50"]
    lines += ["X1 vdd 0 ref ckr cks0 cks1 refbuf",
             "X2 vdd 0 sp sn cks0 cks1 vap van vbp vbn sspd",
             "X3 vdd 0 sp sn cks0 cks1 rst flag cmp lockdet"]
    if refdet:
        lines += ["X4 vdd 0 ckr lost refdet"]
    else:
        lines += ["RLOST lost 0 1meg"]
    lines += carrier(corner, frequency, phase, carrier_on)
    lines += ["RP vp sp %g" % R_BUF, "RN vn sn %g" % R_BUF, "CWP sp 0 8f", "CWN sn 0 8f",
              "CAP vap 0 5f", "CAN van 0 5f", "CBP vbp 0 5f", "CBN vbn 0 5f",
              "CS0 cks0 0 30f", "CS1 cks1 0 30f", "CR ckr 0 15f",
              "CF flag 0 5f", "CC cmp 0 5f", "CL lost 0 5f"]
    if rst:
        lines.append("VRST rst 0 PWL(0 %g %g %g %g 0)" % (vdd, T_RELEASE - 50e-12, vdd, T_RELEASE))
    else:
        lines.append("VRST rst 0 %g" % vdd)
    lines += breaks
    lines.append(".save " + " ".join("v(%s)" % node for node in saved))
    return "\n".join(lines)


def deck(corner, name, body_text, stop, max_step, saved=SAVED):
    control = "\n".join([
        "optran 0 0 0 1n 300n 0",
        "tran 1p %g 0 %g" % (stop, max_step),
        "wrdata %s.txt %s" % (name, " ".join("v(%s)" % node for node in saved)),
    ])
    text = sim.deck_text(corner, "lockdet bench: " + name, body_text, control=control)
    return os.path.join(corner.folder, name), text


def waves(corner, name, saved=SAVED):
    columns = sim.read_columns(os.path.join(corner.folder, name, name + ".txt"), len(saved))
    return columns[0], dict(zip(saved, columns[1:]))


def crossings(t, v, level, rising):
    """Interpolated times at which v crosses level in one direction."""
    times = []
    for k in range(1, len(t)):
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            times.append(t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a))
    return times


class Sampler:
    """Values of a waveform at given times, for increasing times."""

    def __init__(self, t):
        self.t = t

    def at(self, v, when):
        import bisect
        k = bisect.bisect_left(self.t, when)
        if k == 0 or k >= len(self.t):
            raise sim.SimulationError("no sample at %g s" % when)
        t = self.t
        return v[k - 1] + (when - t[k - 1]) * (v[k] - v[k - 1]) / (t[k] - t[k - 1])


def held(t, w, clock, plus, minus, vdd, after, common=False):
    """(edge, held value) 1 ns after each falling edge of a bank's clock from `after` on: the differential sample,
    or with common the common mode."""
    sampler = Sampler(t)
    out = []
    for edge in crossings(t, w[clock], vdd / 2, False):
        if edge > after and edge + 1e-9 < t[-1]:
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

    delays = []
    for clock in ("cks0", "cks1"):
        falls = [x for x in crossings(t, w[clock], vdd / 2, False) if x > start]
        delays.append(sum((x - REF_EDGE) % (2 * T_REF) for x in falls) / len(falls))
    if abs(abs(delays[1] - delays[0]) - T_REF) > 0.2e-9:
        raise sim.SimulationError("scan: CKS0 and CKS1 do not fall on alternate REF edges")
    for delay in delays:
        if not SCAN_WINDOW[0] + BEFORE <= delay % T_REF <= SCAN_WINDOW[1] - AFTER:
            raise sim.SimulationError("scan: sampling edge %.0f ps after REF, outside the fine window" % (delay * 1e12))

    low, high = 0.2 * vdd, 0.8 * vdd
    slowest = 0.0
    for clock in ("cks0", "cks1"):
        for a_level, b_level, rising in ((low, high, True), (high, low, False)):
            starts = [x for x in crossings(t, w[clock], a_level, rising) if x > start]
            ends = [x for x in crossings(t, w[clock], b_level, rising) if x > start]
            if not starts or not ends:
                raise sim.SimulationError("scan: no CKS edge")
            end = min((x for x in ends if x > starts[-1]), default=None)
            if end is None:
                end = min(x for x in ends if x > starts[-2])
                slowest = max(slowest, end - starts[-2])
            else:
                slowest = max(slowest, end - starts[-1])

    common = ([v for e, v in held(t, w, "cks0", "vap", "van", vdd, start, common=True)] +
              [v for e, v in held(t, w, "cks1", "vbp", "vbn", vdd, start, common=True)])
    rows = [(t[k], w["sp"][k] - w["sn"][k]) for k in range(len(t)) if t[k] > start]
    sine = fit_bank(rows, F_VCO + offset)
    return {"slope": slope, "lock": lock, "delays": delays, "edge": slowest, "skew": skew / (2 * math.pi * F_VCO),
            "cm": (min(common), max(common)), "sp_vpp": 2 * math.hypot(sine[0], sine[1])}


def instants(delays, cycles):
    """Sampling edges of both banks over a run of `cycles` REF cycles, from their delays modulo two cycles."""
    return sorted(REF_EDGE + 2 * k * T_REF + delay for k in range(cycles // 2 + 1) for delay in delays)


def window_figures(corner, name):
    """CMP rising edges up to FLAG (or the window's end), and FLAG's first rise after RST is released."""
    t, w = waves(corner, name)
    half = corner.vdd / 2
    end = T_RELEASE + T_WIN
    flag_rises = [x for x in crossings(t, w["flag"], half, True) if T_RELEASE < x <= end]
    until = flag_rises[0] if flag_rises else end
    toggles = len([x for x in crossings(t, w["cmp"], half, True) if T_RELEASE < x <= until])
    return toggles, (flag_rises[0] - T_RELEASE if flag_rises else None)


def loss_jobs(corner):
    """The reference-loss decks: REF stopped low and high, with the disturbance, and refdet on CKR."""
    jobs = []
    for name, cycles, high in LOSS_DECKS:
        stop = REF_EDGE + (cycles - 1) * T_REF + LOSS_SPAN
        jobs.append(deck(corner, name, body(corner, F_VCO, 0.0, [], cycles, rst=False, carrier_on=False,
                                            stop_high=high, disturbed=True, saved=LOSS_SAVED),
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

    # SCANS: in-lock phase, A_s and the sampling instants
    scan_breaks = step_breaks([REF_EDGE + k * T_REF for k in range(SCAN_CYCLES + 1)], [SCAN_WINDOW])
    scan_stop = REF_EDGE + SCAN_CYCLES * T_REF
    sim.run_decks([deck(corner, name, body(corner, F_VCO + offset, 0.0, scan_breaks, SCAN_CYCLES + 1, rst=False,
                                            refdet=False),
                        scan_stop, 200e-12) for name, offset in (("scan", SCAN_OFFSET), ("scanlow", -SCAN_OFFSET))])
    scan = scan_figures(corner, "scan", SCAN_OFFSET)
    low = scan_figures(corner, "scanlow", -SCAN_OFFSET)
    lock = scan["lock"] + ((low["lock"] - scan["lock"] + math.pi) % (2 * math.pi) - math.pi) / 2
    print("in-lock phase %.3f rad; scans %.3f and %.3f rad" % (lock, scan["lock"], low["lock"]), file=sys.stderr)
    spans = [(-BEFORE, AFTER)]

    # LONG DECKS: one window in lock, the beats, and the reference stopped
    def beat_phase(beat):
        return lock - 2 * math.pi * beat * (T_RELEASE + BEAT_LEAD)

    def beat_stop(beat):
        return min(T_RELEASE + T_WIN, T_RELEASE + BEAT_LEAD + 15.5 / beat)

    window_end = T_RELEASE + T_WIN
    jobs = [deck(corner, "quiet",
                 body(corner, F_VCO, lock, step_breaks(instants(scan["delays"], RELEASE_CYCLES + WINDOW_CYCLES), spans),
                      RELEASE_CYCLES + WINDOW_CYCLES + 1, refdet=False),
                 window_end, 200e-12)]
    for beat in (10e6, 20e6):
        stop = beat_stop(beat)
        cycles = int(stop / T_REF) + 1
        jobs.append(deck(corner, "beat%d" % round(beat / 1e6),
                         body(corner, F_VCO + beat, beat_phase(beat),
                              step_breaks(instants(scan["delays"], cycles), spans), cycles + 1, refdet=False),
                         stop, 200e-12))
    sim.run_decks(jobs + loss_jobs(corner))

    toggles, flag_time = window_figures(corner, "quiet")
    t, w = waves(corner, "quiet")
    replica = ([abs(v) for e, v in held(t, w, "cks0", "x3.ha_p", "x3.ha_n", corner.vdd, T_RELEASE)] +
               [abs(v) for e, v in held(t, w, "cks1", "x3.hb_p", "x3.hb_n", corner.vdd, T_RELEASE)])
    bank_a = [v for e, v in held(t, w, "cks0", "vap", "van", corner.vdd, T_RELEASE)]
    bank_b = [v for e, v in held(t, w, "cks1", "vbp", "vbn", corner.vdd, T_RELEASE)]
    if not replica or not bank_a or not bank_b:
        raise sim.SimulationError("quiet: no held samples in the window")

    beats = {}
    for beat in (10, 20):
        name = "beat%d" % beat
        result = window_figures(corner, name)
        if result[1] is None and beat_stop(beat * 1e6) < window_end:
            # FLAG not up within 15.5 beat periods: run the whole window before judging
            sim.run_decks([deck(corner, name,
                                body(corner, F_VCO + beat * 1e6, beat_phase(beat * 1e6),
                                     step_breaks(instants(scan["delays"], RELEASE_CYCLES + WINDOW_CYCLES), spans),
                                     RELEASE_CYCLES + WINDOW_CYCLES + 1, refdet=False),
                                window_end, 200e-12)])
            result = window_figures(corner, name)
        beats[beat] = result
        print("%d MHz beat: %d toggles, FLAG %s" % (beat, result[0], "up" if result[1] is not None else "never up"),
              file=sys.stderr)

    loss = loss_figures(corner)

    sim.report("as_v_per_rad", (scan["slope"] + low["slope"]) / 2)
    sim.report("sp_vpp_diff", scan["sp_vpp"])
    sim.report("held_cm_min_v", scan["cm"][0])
    sim.report("held_cm_max_v", scan["cm"][1])
    sim.report("cks_edge_ps", scan["edge"] * 1e12)
    sim.report("cks_skew_ps", (scan["delays"][1] % T_REF - scan["delays"][0] % T_REF) * 1e12)
    sim.report("sample_skew_ps", scan["skew"] * 1e12)
    sim.report("lock_sample_mv", max(replica) * 1e3)
    sim.report("half_rate_mv", abs(sum(bank_a) / len(bank_a) - sum(bank_b) / len(bank_b)) / 2 * 1e3)
    sim.report("lock_toggles", toggles)
    sim.report("flag_quiet", 0 if flag_time is None else 1)
    for beat in (10, 20):
        count, when = beats[beat]
        sim.report("flag_%dmhz" % beat, 0 if when is None else 1)
        if when is not None:
            sim.report("flag_time_%dmhz_us" % beat, when * 1e6)
        sim.report("toggles_%dmhz" % beat, count)
    sim.report("refdet_flag_ns", loss["refstop"][0] * 1e9)
    sim.report("refdet_high_ns", loss["refhigh"][0] * 1e9)
    sim.report("ckr_parked_edges", sum(late for delay, late, false_flag in loss.values()))
    sim.report("refdet_false", 1 if any(false_flag for delay, late, false_flag in loss.values()) else 0)


if __name__ == "__main__":
    sim.main(run)
