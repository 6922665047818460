"""lockdet bench: the lock detector and the reference-loss detector on transistors at one corner.

Transistors: vcobuf from a tank at its swing in lock into sspd and lockdet, refbuf from REF's 50 ohm source, and
refdet on CKR in the loss decks. Every 6.4 GHz deck runs on a fixed step of T_vco/12 (failure notes 72 and 230).

A beat case is a beat and its offset to the sampling grid. The sweep (`make lockdet-sweep CORNER=...`, --run sweep)
first takes the tank's swing from the loop bench's preset deck (TANK SWING), then runs every beat at every offset of
SWEEP_OFFSETS over a whole period, and the lock deck with its kicked sample and its phase step for A_s. It writes its
corner's part of doc/lockdet-sweep.md: the sha256 sums of what its figures depend on (SWEEP RECORD), the swing, A_s
and the replica's in-lock sample, every case with its chain clock and CMP rises and its window counts, the worst
case of each beat, and the lock deck's settled state for CI's warm start. With --reuse it takes each deck whose text
is unchanged from an earlier sweep run's folder and runs the others.

CI (--run ci, the default) first checks every sum against the sweep's record, and fails if one differs, so that a
design change reruns the sweep. One deck then starts from the in-lock state in which the sweep's lock deck ends its
quiet stretch (WARM START), with the tank at the recorded swing, trims the phase until RST falls, runs the quiet
stretch, steps the phase below lock as the lock deck does, and then runs each beat's worst case over the three
samples around each transition of the chain clock that the sweep found in it: the rise of each beat that must raise
FLAG, which bounds its count from below, and the rise and the fall of the 8.33 MHz beat, which bound its count from
above where the sweep's whole period held one of each, since lockdet's decision moves at most once a sample (failure
note 231). A beat without them runs over a whole period. The run fails unless its A_s from the step and the
replica's in-lock sample at the banks' zero are within MATCH_PCT of the record's. The count deck, its carrier scaled
by the run's own A_s and with step sensors on the toggle chain, and the two loss decks run as in the sweep.
Toggles are the rises at VDD/2 of g, the clock of lockdet's toggle chain, in the beat cases, the quiet stretch and
the count deck. CMP's rises are printed beside them, and the trip levels are those of CMP's rises. lockdet passes a
sample's decision to CMP and g as the next sample is taken, so the beat cases read each edge against the sample
before (DECISION DELAY).
"""

import argparse
import bisect
import itertools
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import detector
import measure
import record
import sim
import top

F_REF = detector.F_REF
T_REF = detector.T_REF
F_VCO = detector.F_VCO
LOGIC_CYCLE = detector.LOGIC_CYCLE
REF_EDGE = detector.REF_EDGE
WINDOW_CYCLES = 340           # T_win = 1.7 us, the logic's WIN reset
T_WIN = WINDOW_CYCLES * T_REF
FLAG_COUNT = 16               # 2^(N-1) toggles, N = 5

# The logic holds RST for one clock between windows and samples FLAG at the clock edge that raises RST again, so the
# chain counts for the whole T_win and a toggle counts if FLAG rises before that edge.
COUNT_SPAN = T_WIN
RELEASE_GUARD = 1e-9          # a toggle this soon after RST falls counts as missed
SWEEP_STEP = 0.5e-9           # release times swept over one beat period

RELEASE_CYCLES = 4            # RST falls this many cycles after the count deck's start
T_RELEASE = RELEASE_CYCLES * T_REF
# SCANS, which the model bench runs for its fits
SCAN_OFFSET = F_REF / 64      # pi/32 of carrier phase an edge
SCAN_CYCLES = 24
SCAN_FIT_FROM = 4             # first scan cycle used in the fit

QUIET_SPAN = 60e-9            # in lock after RST falls
SETTLED_MV = 1.0              # largest change of a held sample over the last period pair
KICK_RAD = 0.3                # carrier phase step for one sample

# PHASE LOOP
# The held samples drift from the operating point through the whole deck (at ss 2.5 mV in 10 ns at 30 ns, 0.3 mV at
# 110 ns), so the banks' mean may end the quiet stretch LOCK_TOLERANCE from zero (0.028 rad at ss).
LOCK_RELEASE = 59e-9          # the loop opens and RST falls; a bank A edge follows the quiet stretch by 2.4 ns
LOCK_TOLERANCE = 0.04         # rad left between the banks' mean sample and zero
STEP_RAD = 0.2                # phase step below lock that gives A_s
STEP_AFTER_EDGE = 1.2e-9      # the step starts after a bank A edge, so bank B takes the first sample at it
STEP_SAMPLES = 3              # each bank's third sample after the step is read

BEATS = (("8p3", F_REF / 24), ("10", F_REF / 20), ("12p5", F_REF / 16), ("20", F_REF / 10))   # f_th = 10 MHz

# The chain's count to FLAG is shown on a carrier at f_ref - 20 MHz, which the banks alias to a 20 MHz beat: the
# chain sees the same toggles at a fraction of the 6.4 GHz deck's steps. The carrier is scaled by A_s over SP's peak
# at 6.4 GHz, which puts the held beat near A_s volts, the size of a 6.4 GHz beat's.
COUNT_BEAT = F_REF / 10
# At 500 ps FLAG never rose at typ. At 250 ps, with lockdet's decision flops in, a Newton step across a decision at ff
# flipped three stages of the chain at once and raised FLAG after 6 toggles (failure note 158).
COUNT_STEP = 100e-12
COUNT_TAIL = 15e-9
# The chain's nodes hold far less charge than chgtol, so the step control let one step cross a whole stage, and at ff
# a 100 ps step across a latch in mid-flight never converged (failure note 232). Each latch node, g and FLAG are
# copied onto 1 pF by a controlled source that loads nothing, so the step control sees their edges.
COUNT_SENSED = ("x3.g",) + tuple("x3.%s%d" % (node, stage) for stage in range(5) for node in ("kb", "q", "qb")) + (
    "flag",)
COUNT_SENSE_LOAD = 1e-12
# Each load sits behind 10 ohm (10 ps, a tenth of the step): a source straight onto 1 pF drew a current without bound
# on the first steps, and at ss with every timed source 1 fs later the deck stopped at its first time point (failure
# note 234).
COUNT_SENSE_SERIES = 10.0
# lockdet's decision flops keep a state that no clock clears, since CMP is the XOR of both and the pair's complement
# gives the same CMP. The operating point found either one, and at typ the flops' high state put every chain clock
# rise 0.11 ns later, so the deck starts both flop outputs at VDD, as the operating point found them at ss and ff. A
# .nodeset of their masters and complements as well ended the operating point in NaN at ff with reltol 5 % tighter
# (failure note 234).
COUNT_FLOPS_HIGH = ("x3.fa", "x3.fb")
START_SETTLE = 20e-9          # from the start, before the first beat's period and the count's train
TRAIN_TOLERANCE = 1e-9

# BEAT CASES
# Bank A's samples of a case fall at beat phases (u + 2 j) dphi and bank B's at (u + 2 j + 1) dphi, dphi = 2 pi f_beat
# T_ref, so offsets u over [0, 2) cover every offset to the grid and both banks' share of it.
SWEEP_OFFSETS = (0.0, 0.5, 1.0, 1.5)
NEEDS_FLAG = ("10", "12p5", "20")
# A beat that must flag is worst with the fewest chain clock rises a period, then the lowest peak sample, and the
# 8.33 MHz beat with the most, then the highest.
WORST_KEYS = ("rises", "peak")
WORST_FLAGGING = "fewest"
WORST_QUIET = "most"
JUMP_AFTER = 0.5e-9           # a case's jump starts this long after the last measured edge of the case before it
SETTLE_SAMPLES = 2            # samples at the beat before the first one measured over a whole period
ARC_SETTLE = 1                # and before the first one of an arc of CI's
ARC_BEFORE = 1                # CI's arc: this many samples before the sweep's transition sample
ARC_AFTER = 1                 # and this many after it
COVERED = ("vcobuf", "refbuf", "sspd", "lockdet")
TANK_COVERED = ("coil_pi", "vco", "div2q", "spinebuf", "div2h", "bgr", "ldo")   # the tank, its loads and its supply
RECORD = os.path.join(sim.ROOT, "doc", "lockdet-sweep.md")
RECORD_FILES = (["analog/%s.spice" % name for name in COVERED + TANK_COVERED] +
                ["bench/%s.py" % name for name in ("lockdet", "detector", "measure", "record", "sim", "top")])

# DECISION DELAY
# lockdet's decision flops pass each bank's decision to CMP and g as the other bank samples (DECISION DELAY in
# bench/detector.py). The beat cases read every edge at its time less DECISION_DELAY, after its own sample, and the
# beat decks run on for DECISION_AFTER past their last case's stop so that its last sample's decision is seen.
DECISION_AFTER = 1.5e-9

# WARM START
WARM_KELVIN = ("x0.xqp.t", "x0.xqn.t")   # vcobuf's thermal nodes, in kelvin above ambient
WARM_PHASE = "lock_phase_rad"
WARM_RELEASE = 19e-9          # RST falls and the trim opens; a bank A edge follows the quiet stretch by 2.5 ns

LOCK_SAVED = detector.SAVED + ["phase", "coarse", "size"] + [node for node, _ in detector.WARM_NODES]
CI_SAVED = detector.SAVED + ["phase"] + [node for node, _ in detector.WARM_NODES]

LOSS_SPAN = 70e-9             # run on after the last REF rising edge


def quadrature_corners():
    """Phase corners that put bank B's first sample a quarter turn ahead of bank A's."""
    edge = REF_EDGE + detector.CKS_FALL + T_REF
    return [(0.0, 0.0), (edge - 3e-9, 0.0), (edge - 2e-9, math.pi / 2), (edge + 1e-9, math.pi / 2),
            (edge + 2e-9, 0.0)]


def chain_edges(t, w, vdd):
    """The chain clock's rises and falls at VDD/2; waveforms without it fail."""
    if detector.CHAIN_CLOCK not in w:
        raise sim.SimulationError("no %s vector, the chain's clock, in the waveforms" % detector.CHAIN_CLOCK)
    clock = w[detector.CHAIN_CLOCK]
    return detector.crossings(t, clock, vdd / 2, True), detector.crossings(t, clock, vdd / 2, False)


def clock_figures(t, w, vdd, start):
    """CKS0's and CKS1's mean falling-edge delay after REF_EDGE, modulo two REF periods, and their slowest 20-80 %
    edge, from start on."""
    delays = []
    for clock in ("cks0", "cks1"):
        falls = [x for x in detector.crossings(t, w[clock], vdd / 2, False) if x > start]
        if not falls:
            raise sim.SimulationError("no CKS falling edge")
        delays.append(sum((x - REF_EDGE) % (2 * T_REF) for x in falls) / len(falls))
    if abs(abs(delays[1] - delays[0]) - T_REF) > 0.2e-9:
        raise sim.SimulationError("CKS0 and CKS1 do not fall on alternate REF edges")

    low, high = 0.2 * vdd, 0.8 * vdd
    slowest = 0.0
    for clock in ("cks0", "cks1"):
        for a_level, b_level, rising in ((low, high, True), (high, low, False)):
            starts = [x for x in detector.crossings(t, w[clock], a_level, rising) if x > start]
            ends = [x for x in detector.crossings(t, w[clock], b_level, rising) if x > start]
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
    t, w = detector.waves(corner, name)
    vdd = corner.vdd
    start = REF_EDGE + SCAN_FIT_FROM * T_REF - 0.1e-9
    bank_a = detector.held(t, w, "cks0", "vap", "van", vdd, start)
    bank_b = detector.held(t, w, "cks1", "vbp", "vbn", vdd, start)
    a_fit, b_fit = detector.fit_bank(bank_a, offset), detector.fit_bank(bank_b, offset)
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

    common = ([v for e, v in detector.held(t, w, "cks0", "vap", "van", vdd, start, common=True)] +
              [v for e, v in detector.held(t, w, "cks1", "vbp", "vbn", vdd, start, common=True)])
    rows = [(t[k], w["sp"][k] - w["sn"][k]) for k in range(len(t)) if t[k] > start]
    sine = detector.fit_bank(rows, F_VCO + offset)
    return {"slope": slope, "lock": lock, "delays": delays, "edge": slowest, "skew": skew / (2 * math.pi * F_VCO),
            "cm": (min(common), max(common)), "sp_vpp": 2 * math.hypot(sine[0], sine[1])}


def sample_edge(index):
    """Nominal falling edge of a sampling clock after REF's rising edge `index`: CKS0, bank A, for even indices."""
    return REF_EDGE + detector.CKS_FALL + index * T_REF


def beat_samples(beat):
    """Samples of both banks in one beat period; the beat must divide f_ref into an even count."""
    samples = int(round(F_REF / beat))
    if samples < 2 or samples % 2 or abs(samples * beat - F_REF) > 1e-9 * F_REF:
        raise sim.SimulationError("a %g Hz beat does not divide f_ref into an even count of samples" % beat)
    return samples


def case_segment(start, phase, beat, offset, first, count, settle=SETTLE_SAMPLES):
    """A case's segment of the carrier from `start`, where its extra phase is `phase`: the phase moves over JUMP to
    the case's, `settle` samples (one more where the banks' order needs it) follow at the beat, and then samples
    first to first + count - 1 of the case's period, whose sample 0 is bank A's at offset dphi.

    Returns the segment (beat, samples, first, count, the first measured edge's index, begin, stop: rises in
    [begin, stop) answer the measured samples), its phase corners and the phase at stop."""
    samples = beat_samples(beat)
    if not 0 <= offset < 2 or not 1 <= count <= samples:
        raise sim.SimulationError("case_segment: offset %g outside [0, 2) or %d samples of %d" % (offset, count, samples))
    first %= samples
    index = int(math.floor((start + detector.JUMP - sample_edge(0)) / T_REF)) + 1 + settle
    if (index - first) % 2:
        index += 1
    rate = 2 * math.pi * beat
    target = (offset + first) * rate * T_REF - rate * (sample_edge(index) - start - detector.JUMP)
    target += 2 * math.pi * round((phase - target) / (2 * math.pi))
    begin, stop = sample_edge(index), sample_edge(index + count)
    if settle < 1:
        raise sim.SimulationError("case_segment: at least one sample must settle at the beat")
    corners = [(start, phase), (start + detector.JUMP, target), (stop, target + rate * (stop - start - detector.JUMP))]
    segment = {"beat": beat, "offset": offset, "samples": samples, "first": first, "count": count, "index": index,
               "begin": begin, "stop": stop}
    return segment, corners, corners[-1][1]


def sweep_schedule(offset, start=START_SETTLE):
    """A sweep deck's segments and phase corners: every beat at one offset over a whole period, from start."""
    return schedule([(name, beat, offset, 0, beat_samples(beat), SETTLE_SAMPLES) for name, beat in BEATS], start)


def ci_schedule(worst, start, phase=0.0):
    """CI's segments and phase corners from start, each beat at its worst case (name: (offset, rise sample, fall
    sample)), each arc from ARC_BEFORE samples before the sweep's transition to ARC_AFTER after it: a beat that must
    flag and rose in the sweep over the arc of its rise, the 8.33 MHz beat over the arcs of its rise and its fall where
    the sweep's period held one of each, and a beat without them over a whole period. The cases run in the order that
    ends soonest, BEATS' order among equals, since a case whose first sample falls on the wrong bank waits one more."""
    arc = ARC_BEFORE + 1 + ARC_AFTER
    cases = []
    for name, beat in BEATS:
        if name not in worst:
            raise sim.SimulationError("the sweep's record has no worst case for the %s MHz beat" % name)
        offset, rise, fall = worst[name]
        if rise is not None and (name in NEEDS_FLAG or fall is not None):
            cases.append((name, beat, offset, rise - ARC_BEFORE, arc, ARC_SETTLE, "rise"))
            if name not in NEEDS_FLAG:
                cases.append((name, beat, offset, fall - ARC_BEFORE, arc, ARC_SETTLE, "fall"))
        else:
            cases.append((name, beat, offset, 0, beat_samples(beat), SETTLE_SAMPLES, "period"))
    orders = [schedule(list(order), start, phase) for order in itertools.permutations(cases)]
    return min(orders, key=lambda found: found[0][-1]["stop"])


def schedule(cases, start, phase=0.0):
    """Segments and phase corners of (name, beat, offset, first, count, settle) cases, each with an optional part
    (rise, fall or period; a whole period without one), one after another from start, where the carrier's extra
    phase is `phase`. Each later case's jump starts JUMP_AFTER after the last measured edge of the case before it, so
    that the sample at that case's stop is already the next case's first settling sample."""
    segments, corners = [], []
    for case in cases:
        name, beat, offset, first, count, settle = case[:6]
        if segments:
            start = segments[-1]["stop"] - T_REF + JUMP_AFTER
            (a, p), (b, q) = corners[-2:]
            phase = p + (q - p) * (start - a) / (b - a)
            corners[-1] = (start, phase)
        segment, more, _ = case_segment(start, phase, beat, offset, first, count, settle)
        segment["name"] = name
        segment["part"] = case[6] if len(case) > 6 else "period"
        segments.append(segment)
        corners += more[1:] if corners else more
    return segments, corners


def case_rises(rises, segment):
    """Rises in a segment's measured span [begin, stop): (sample index in the period, time in the period).

    A rise is given to the last nominal edge before it; case_figures passes each at its time less DECISION_DELAY."""
    period = segment["samples"] * T_REF
    found = []
    for rise in rises:
        if segment["begin"] <= rise < segment["stop"]:
            since = rise - segment["begin"]
            found.append(((segment["first"] + int(math.floor(since / T_REF))) % segment["samples"],
                          (since + segment["first"] * T_REF) % period))
    return found


def period_transitions(rises, falls, segment):
    """The chain clock's transitions over a whole period, as case_rises gives them: its rises, or its falls where a rise lies
    within a sample of either end of the period, inside it or out.

    The period's ends follow a jump of the carrier's phase, so a rise at an end may belong to the sample before or
    after it (a slow decision on a sample at the trip went either way at ss), and may be seen twice or not at all. A
    periodic train has as many falls as rises, and its falls then lie away from the ends."""
    if segment["count"] != segment["samples"]:
        raise sim.SimulationError("period_transitions: %d samples of %d, not a whole period" % (segment["count"],
                                                                                            segment["samples"]))
    if any(abs(rise - end) < T_REF for rise in rises for end in (segment["begin"], segment["stop"])):
        return case_rises(falls, segment)
    return case_rises(rises, segment)


def window_range(offsets, period, flag_delay):
    """Fewest and most toggles in the logic's window over one period of release times."""
    counts = [c for _, c in measure.window_counts(offsets, period, COUNT_SPAN - flag_delay, RELEASE_GUARD,
                                                  SWEEP_STEP)]
    return min(counts), max(counts)


def worst_cases(cases):
    """Each beat's worst case from the sweep's cases (dicts with name, offset, rises, peak, rise and fall), compared
    on WORST_KEYS in turn: the fewest or the most (WORST_FLAGGING for a beat that must flag, WORST_QUIET for the
    others), as (offset, rise, fall). The fall is kept only where the period held one rise, and so one fall, of the
    chain clock. A beat with a case that did not run has none."""
    picks = {"fewest": min, "most": max}
    worst = {}
    for name, _ in BEATS:
        mine = [case for case in cases if case["name"] == name]
        if not mine or any(case.get("failed") for case in mine):
            continue
        pick = WORST_FLAGGING if name in NEEDS_FLAG else WORST_QUIET
        if pick not in picks:
            raise sim.SimulationError("worst_cases: no pick %r" % pick)
        chosen = picks[pick](mine, key=lambda case: tuple(case[key] for key in WORST_KEYS))
        worst[name] = (chosen["offset"], chosen["rise"], chosen["fall"] if chosen["rises"] == 1 else None)
    return worst


def fitted_slope(fits):
    """A_s (V/rad) at the rising zero of the mean of two banks' fits a sin + b cos + c over the beat's phase."""
    if len(fits) != 2 or any(len(fit) != 3 for fit in fits):
        raise sim.SimulationError("fitted_slope: need two fits of three terms")
    a, b, c = [(x + y) / 2 for x, y in zip(*fits)]
    radius = math.hypot(a, b)
    if radius < 0.02:
        raise sim.SimulationError("fitted_slope: held amplitude %.4f V, the banks do not sample" % radius)
    if abs(c) >= radius:
        raise sim.SimulationError("fitted_slope: offset %.4f V beyond the amplitude %.4f V" % (c, radius))
    return radius * math.cos(math.asin(-c / radius))


# TANK SWING
# The sweep drives vcobuf at the tank's swing in lock: the loop bench's preset deck (the vco with the tank's real
# loads, fed by bgr and ldo) at the VI that the vco bench's band decks find for 6.4 GHz on the loop's band. CI drives
# the swing recorded, and the sums cover those blocks and decks.
def tank_swing(corner):
    """The tank in lock from the preset deck: its swing (V pp differential), the band, VI and frequency there."""
    before = sim.cpu_seconds()
    band = top.vi_for_frequency(corner, top.OVERRIDE_BAND, top.F_TARGET)
    preset = top.regulated_preset(corner, band)
    found = {"swing": preset["amplitude_v"], "band": top.OVERRIDE_BAND, "vi": band["vi"], "f_hz": preset["f_hz"],
             "cpu": sim.cpu_seconds() - before}
    print("tank: %.4f V pp on band %d at VI %.4f V, %.3f MHz in the preset deck on bgr and ldo (%.0f s CPU)" % (
        found["swing"], found["band"], found["vi"], found["f_hz"] / 1e6, found["cpu"]), file=sys.stderr)
    return found


# SWEEP RECORD
CODE = ("deck", "tank deck", "constants")
SUMMED = COVERED + TANK_COVERED + CODE + record.CORNER_SUMS
FIGURES = ("tank_vpp_diff", "as_v_per_rad", "lock_sample_zero_mv")
MATCHED = ("as_v_per_rad", "lock_sample_zero_mv")
MATCH_PCT = 2.0               # CI's own A_s and in-lock sample against the record's


def deck_code(corner):
    """The deck code's canonical text, without include lines: CI's deck for a fixed set of cases and warm start, and
    the sweep's lock deck, whose warm start and A_s CI takes from the record."""
    worst = {name: (0.0, beat_samples(beat) // 2, None if name in NEEDS_FLAG else 0) for name, beat in BEATS}
    warm = dict([(WARM_PHASE, 1.0)] + [(node, 0.5) for node, _ in detector.WARM_NODES + detector.WARM_LEVELS])
    (_, text), _ = ci_job(corner, worst, warm, 0.2, 1.0)
    text += lock_job(corner, 1.0)[1]
    return record.without_includes(text)


def tank_deck_code(corner):
    """The tank decks' canonical text: a band deck and the preset deck on the loop's band at one VI."""
    settings = top.SOLVER_SETTINGS[0]
    text = top.oscillator_deck(corner, top.OVERRIDE_BAND, [(top.VP_QUIESCENT, top.VP_QUIESCENT)], settings)
    text += top.regulated_deck(corner, top.OVERRIDE_BAND, top.VP_QUIESCENT, settings)
    return record.without_includes(text)


def constants_code():
    """The constants that the recorded figures depend on: this bench's and its decks', and the top's that set the
    band decks and the preset deck."""
    return (record.constants_text((sys.modules[__name__], detector), "lockdet") +
            record.constants_text(top, "vco", leave_out=top.RECORD_LOOP + top.RECORD_LEFT_OUT) +
            record.constants_text(top, "loop", names=top.RECORD_LOOP))


def code_texts(corner):
    return {"deck": deck_code(corner), "tank deck": tank_deck_code(corner), "constants": constants_code()}


def netlist_sums(netlist, texts):
    """sha256 of each covered block and of each of the tank's blocks in the netlist, and of each code text."""
    sums = {name: record.sha256(record.subckt_text(netlist, name)) for name in COVERED}
    sums.update({name: record.sha256(record.subckt_text(netlist, name, repeats=True)) for name in TANK_COVERED})
    sums.update({name: record.sha256(texts[name]) for name in CODE})
    return sums


def current_sums(corner):
    """Every sum of the record, as this run gives it."""
    with open(corner.netlist) as handle:
        sums = netlist_sums(handle.read(), code_texts(corner))
    sums.update(record.corner_sums(corner))
    return sums


def record_match(found, recorded, limit=MATCH_PCT):
    """Each of MATCHED in found against the record, in % of the record's; fails naming those more than limit off."""
    differ, off = {}, []
    for name in MATCHED:
        mine, theirs = found.get(name), recorded.get(name)
        if mine is None or theirs is None or not math.isfinite(mine) or not math.isfinite(theirs) or theirs <= 0:
            raise sim.SimulationError("against the record: no %s to compare (%s, recorded %s)" % (name, mine, theirs))
        differ[name] = 100 * (mine / theirs - 1)
        if abs(differ[name]) > limit:
            off.append("%s %.4g against %.4g (%+.2f %%)" % (name, mine, theirs, differ[name]))
    if off:
        raise sim.SimulationError("this run is not the recorded sweep's state, beyond %g %%: %s; rerun make "
                                  "lockdet-sweep" % (limit, "; ".join(off)))
    return differ


def check_sums(recorded, current, corner_name):
    record.check_sums(recorded, current, "lockdet", corner_name)


def beat_label(name):
    return "%g MHz" % round(dict(BEATS)[name] / 1e6, 2)


SUMS_HEAD = "| netlist, deck or file | sha256 |"
CASES_HEAD = ("| beat | offset (dphi) | g rises a period | CMP rises a period | first g rise after sample | "
              "first g fall after sample | peak sample (mV) | lowest trip (mV) | toggles a window | row |")
WORST_HEAD = "| beat | worst offset (dphi) | its first rise after sample | its first fall after sample |"
FIGURES_HEAD = "| figure | value |"
WARM_HEAD = "| warm start | value |"
RECORD_NOTE = """# Lock detector beat sweep

This record is written by the lockdet bench's sweep run (bench/lockdet.py, `make lockdet-sweep CORNER=typ`), one
corner at a time, and is not edited by hand.

At each corner the sweep first finds the tank's swing in lock. The vco bench's band decks find the VI that gives
6.4 GHz on the loop's band, and the loop bench's preset deck (the vco with the tank's real loads, fed by bgr and
ldo) gives the tank's differential swing there. Every deck of the sweep drives vcobuf at that swing, and CI's
lockdet bench drives the swing recorded here.

The sweep then runs every beat of the lockdet bench (8.33, 10, 12.5 and 20 MHz) over one whole period at every offset
to the sampling grid listed, on the schematic netlists of vcobuf, refbuf, sspd and lockdet. An offset u puts bank A's
samples at beat phases (u + 2j) dphi and bank B's at (u + 2j + 1) dphi, where dphi = 2 pi f_beat T_ref is the step
between successive samples, so offsets over [0, 2) cover both banks. The window counts take every release time of
the logic's 1.7 us window over the period, and the row is the lockdet bench's (FLAG at 10, 12.5 and 20 MHz, none at
8.33 MHz). A peak sample is the replica's largest held sample in the period.

The toggles are the rises of g, the clock of lockdet's toggle chain, at VDD/2. CMP's rises are listed beside them,
and the lowest trip is the least of the replica's held samples that CMP's rises in the period answered. Each edge is
given to the sample whose decision it carries, the one before the last sampling edge.

The worst case of each beat is the one that CI's lockdet bench runs: for a beat that must raise FLAG the fewest g
rises a period, then the lowest peak, and for the 8.33 MHz beat the most rises, then the highest peak. CI runs the
three samples around the worst case's first rise of g, and for the 8.33 MHz beat also the three around its first
fall. The fall is listed where the period held one rise of g, and so one fall; without it CI runs the 8.33 MHz beat
over a whole period.

CI's deck starts from the warm start recorded here, taken from the lock deck at the end of its quiet stretch: the
settled lock phase (the phase at which the loop opened, less the residual that the banks' mean sample gives over
A_s), the means over the last two logic cycles of the re-bias nodes cm of sspd (x2) and lockdet's replica (x3) and
of vcobuf's thermal nodes (x0, kelvin above ambient), and for each coupled node (xp and xn of x2 and x3, refbuf's
input in) its driving node's voltage at the operating point less the mean voltage across its coupling capacitor.

CI fails unless every sha256 sum of its corner's section matches its own run. The sums cover:
- the netlists of vcobuf, refbuf, sspd and lockdet, which the decks run, and of coil_pi, vco, div2q, spinebuf,
  div2h, bgr and ldo, which set the tank's swing;
- the deck code (CI's deck and the lock deck, each for a fixed case, warm start and swing) and the tank's deck code
  (a band deck and the preset deck at one VI);
- the constants of the lockdet bench and its decks (offsets, guards, worst-case picks, spans and steps), of the
  oscillator decks (labelled vco), and the loop's band, target and preset-deck lines (labelled loop), leaving out
  the record's own path, note and table heads;
- the corner's header with the files it includes, every path written from a label so that runs in different
  folders agree, the kit's model files that it loads (their contents), and ngspice's version with signoff's
  start-up file and the compiled models that it loads.

CI then steps the phase below lock as the lock deck does, and fails unless its own A_s and the replica's in-lock
sample are within 2 % of the figures here. The in-lock sample is compared at the banks' zero (the replica's largest
held sample less the mean of sspd's two banks, lock_sample_zero_mv), because each deck rests a little off that zero
and the replica's samples move with it at A_s. Its count deck is scaled by its own A_s.
"""


def render_section(corner_name, commit, changed, sums, cases, worst, lock_line, figures=None, warm=None):
    """The record's section of one corner, as lines; figures holds those of FIGURES that the run gave."""
    lines = ["## %s" % corner_name, ""]
    where = "Run on commit %s, schematic netlists." % commit
    if changed:
        where += " The run had uncommitted changes to %s." % ", ".join(changed)
    lines += [where, "", SUMS_HEAD, "|---|---|"]
    lines += ["| %s | %s |" % (name, sums[name]) for name in SUMMED]
    lines += ["", lock_line, ""]
    if figures:
        lines += [FIGURES_HEAD, "|---|---|"]
        lines += ["| %s | %.6g |" % (name, figures[name]) for name in FIGURES if name in figures] + [""]
    if warm is not None:
        lines += [WARM_HEAD, "|---|---|", "| %s | %.6f |" % (WARM_PHASE, warm[WARM_PHASE])]
        lines += ["| %s | %.6f |" % (node, warm[node]) for node, _ in detector.WARM_NODES + detector.WARM_LEVELS] + [""]
    lines += [CASES_HEAD, "|---|---|---|---|---|---|---|---|---|---|"]
    for case in cases:
        if case.get("failed"):
            reason = case["failed"].splitlines()[0].replace("|", "/") if case["failed"].strip() else "no reason"
            lines.append("| %s | %.2f | failed: %s | | | | | | | missed |" % (beat_label(case["name"]), case["offset"],
                                                                          reason))
            continue
        lines.append("| %s | %.2f | %d | %d | %s | %s | %.1f | %s | %d to %d | %s |" % (
            beat_label(case["name"]), case["offset"], case["rises"], case["cmp_rises"], sample_text(case["rise"]),
            sample_text(case["fall"]), case["peak"] * 1e3,
            "none" if case["trip"] is None else "%.1f" % (case["trip"] * 1e3), case["window"][0], case["window"][1],
            "met" if case["met"] else "missed"))
    lines += ["", WORST_HEAD, "|---|---|---|---|"]
    for name, _ in BEATS:
        if name in worst:
            offset, rise, fall = worst[name]
            lines.append("| %s | %.2f | %s | %s |" % (beat_label(name), offset, sample_text(rise), sample_text(fall)))
    return lines + [""]


def sample_text(sample):
    return "none" if sample is None else "%d" % sample


def parse_section(lines, corner_name):
    """The sha256 sums and the worst cases of one corner's section."""
    where = "sweep record at %s" % corner_name
    sums = record.read_sums(lines, SUMS_HEAD, SUMMED, where)
    labels = {beat_label(name): name for name, _ in BEATS}
    worst = {}
    for row in record.table_rows(lines, WORST_HEAD, where):
        if len(row) != 4 or row[0] not in labels or labels[row[0]] in worst:
            raise sim.SimulationError("%s: garbled worst-case row %s" % (where, row))
        try:
            offset = float(row[1])
            rise, fall = (None if text == "none" else int(text) for text in row[2:])
        except ValueError:
            raise sim.SimulationError("%s: garbled worst-case row %s" % (where, row))
        samples = beat_samples(dict(BEATS)[labels[row[0]]])
        if not 0 <= offset < 2 or any(sample is not None and not 0 <= sample < samples for sample in (rise, fall)):
            raise sim.SimulationError("%s: worst case %s out of range" % (where, row))
        worst[labels[row[0]]] = (offset, rise, fall)
    missing = [name for name, _ in BEATS if name not in worst]
    if missing:
        raise sim.SimulationError("%s: no worst case for the %s MHz beats" % (where, ", ".join(missing)))
    figures = parse_figures(record.table_rows(lines, FIGURES_HEAD, where), where)
    warm = parse_warm(record.table_rows(lines, WARM_HEAD, where), where)
    return {"sums": sums, "worst": worst, "figures": figures, "warm": warm}


FIGURE_RANGES = {"tank_vpp_diff": (0.0, 2 * detector.VREG), "as_v_per_rad": (0.02, 1.0),
                 "lock_sample_zero_mv": (0.0, 1000.0)}


def parse_figures(rows, where):
    """The sweep's figures from their table's rows: each of FIGURES once, inside FIGURE_RANGES."""
    figures = {}
    for row in rows:
        if len(row) != 2 or row[0] not in FIGURES or row[0] in figures:
            raise sim.SimulationError("%s: garbled figure row %s" % (where, row))
        try:
            value = float(row[1])
        except ValueError:
            raise sim.SimulationError("%s: garbled figure row %s" % (where, row))
        low, high = FIGURE_RANGES[row[0]]
        if not low < value < high:
            raise sim.SimulationError("%s: figure %s out of range" % (where, row))
        figures[row[0]] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise sim.SimulationError("%s: no figure %s" % (where, ", ".join(missing)))
    return figures


def parse_warm(rows, where):
    """The warm start's values from its table's rows: the lock phase and every node of WARM_NODES and WARM_LEVELS
    once, finite, each voltage between ground and VREG and each thermal node between 0 and 50 K."""
    names = [WARM_PHASE] + [node for node, _ in detector.WARM_NODES + detector.WARM_LEVELS]
    warm = {}
    for row in rows:
        if len(row) != 2 or row[0] not in names or row[0] in warm:
            raise sim.SimulationError("%s: garbled warm-start row %s" % (where, row))
        try:
            value = float(row[1])
        except ValueError:
            raise sim.SimulationError("%s: garbled warm-start row %s" % (where, row))
        high = 50.0 if row[0] in WARM_KELVIN else detector.VREG
        if not math.isfinite(value) or row[0] != WARM_PHASE and not 0 < value < high:
            raise sim.SimulationError("%s: warm-start value %s out of range" % (where, row))
        warm[row[0]] = value
    missing = [name for name in names if name not in warm]
    if missing:
        raise sim.SimulationError("%s: no warm-start value for %s" % (where, ", ".join(missing)))
    return warm


def read_record(path, corner_name):
    return parse_section(record.read_section(path, corner_name, "lockdet"), corner_name)


def write_record(path, corner_name, section):
    record.write_section(path, corner_name, section, RECORD_NOTE)


def trip_levels(t, w, vdd, rises):
    """The replica's held sample that each CMP rise answered: the last sampling edge before it, either bank."""
    edges = sorted([(e, v) for e, v in detector.held(t, w, "cks0", "x3.ha_p", "x3.ha_n", vdd, 0.0)] +
                   [(e, v) for e, v in detector.held(t, w, "cks1", "x3.hb_p", "x3.hb_n", vdd, 0.0)])
    levels = []
    for rise in rises:
        before = [v for e, v in edges if e < rise]
        if before:
            levels.append(before[-1])
    return levels


def lock_schedule():
    """The lock deck's times: the end of the quiet stretch, the kicked bank A edge after it, the start of the step
    below lock once the kick's samples are held, and the stop after each bank's STEP_SAMPLES-th sample at the step."""
    end = LOCK_RELEASE + QUIET_SPAN
    kick = min(x for x in (REF_EDGE + detector.CKS_FALL + 2 * k * T_REF for k in range(400)) if x > end + 2e-9)
    step = kick + LOGIC_CYCLE + STEP_AFTER_EDGE
    stop = kick + (STEP_SAMPLES + 1) * LOGIC_CYCLE + 1.5e-9
    return end, kick, step, stop


def lock_job(corner, swing):
    """The loop finds lock from any phase and opens as RST falls; after the quiet stretch one bank A sample is kicked by
    KICK_RAD for the carried share, and then the phase steps STEP_RAD below lock for A_s."""
    end, kick, step, stop = lock_schedule()
    ramp = detector.KICK_RAMP
    extra = quadrature_corners() + [(kick - 2 * ramp, 0.0), (kick - ramp, KICK_RAD), (kick + ramp, KICK_RAD),
                                    (kick + 2 * ramp, 0.0), (step, 0.0), (step + ramp, -STEP_RAD)]
    text = detector.body(corner, 0.0, extra, int(stop / T_REF) + 2, rst_fall=LOCK_RELEASE, saved=LOCK_SAVED,
                         loop_open=LOCK_RELEASE, swing=swing)
    return detector.deck(corner, "lock", text, stop, saved=LOCK_SAVED)


def stepped_samples(t, w, vdd, step, where):
    """Each sspd bank's STEP_SAMPLES-th held sample after a phase step at `step`."""
    stepped = []
    for clock, plus, minus in (("cks0", "vap", "van"), ("cks1", "vbp", "vbn")):
        after = detector.held(t, w, clock, plus, minus, vdd, step)
        if len(after) < STEP_SAMPLES:
            raise sim.SimulationError("%s: %d samples of %s after the step, need %d" % (where, len(after), plus,
                                                                                       STEP_SAMPLES))
        stepped.append(after[STEP_SAMPLES - 1][1])
    return stepped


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


def quiet_figures(t, w, vdd, release=LOCK_RELEASE, base=None):
    """The quiet stretch after the loop opens at release: toggles over the window, FLAG, the replica's largest
    in-lock sample, the banks' means, the clocks and SP's swing. The carrier's phase at release is the loop's
    v(phase) - v(coarse), or with base the trimming loop's v(phase) on that recorded phase."""
    half = vdd / 2
    end = release + QUIET_SPAN
    sampler = detector.Sampler(t)
    if abs(w["phase"][0]) > 1e-6:
        raise sim.SimulationError("lock: the loop's phase starts at %g rad, not 0" % w["phase"][0])
    if base is None:
        phase = sampler.at(w["phase"], release) - sampler.at(w["coarse"], release)
    else:
        phase = base + sampler.at(w["phase"], release)
    chain_rises = chain_edges(t, w, vdd)[0]
    rises = [x for x in chain_rises if release < x <= end]
    cmp_rises = [x for x in detector.crossings(t, w["cmp"], half, True) if release < x <= end]
    flag_rises = [x for x in detector.crossings(t, w["flag"], half, True) if release < x <= end]

    # SETTLED STRETCH
    last, before = (end - 2 * LOGIC_CYCLE, end), (end - 4 * LOGIC_CYCLE, end - 2 * LOGIC_CYCLE)
    pairs = (("cks0", "x3.ha_p", "x3.ha_n"), ("cks1", "x3.hb_p", "x3.hb_n"),
             ("cks0", "vap", "van"), ("cks1", "vbp", "vbn"))
    stretch = {}
    for clock, plus, minus in pairs:
        for span in (last, before):
            stretch[(plus, span)] = [v for e, v in detector.held(t, w, clock, plus, minus, vdd, span[0],
                                                                 before=span[1])]
    change = max(measure.settled_change(stretch[(plus, before)], stretch[(plus, last)], SETTLED_MV * 1e-3)
                 for _, plus, _ in pairs)
    all_rises = [x for x in chain_rises if x <= end]
    flags = [x for x in detector.crossings(t, w["flag"], half, True) if x <= end]
    toggles = measure.quiet_window_toggles(all_rises, flags, release, QUIET_SPAN, T_WIN, LOGIC_CYCLE)
    per_cycle = len([x for x in rises if x > end - LOGIC_CYCLE])
    print("quiet: %d chain clock rises (%d CMP rises) and %d FLAG rises in %.0f ns after RST, %d in the last logic "
          "cycle, held samples within %.2f mV of the period before" % (len(rises), len(cmp_rises), len(flag_rises),
                                                                       QUIET_SPAN * 1e9, per_cycle, change * 1e3),
          file=sys.stderr)
    replica = [abs(v) for v in stretch[("x3.ha_p", last)] + stretch[("x3.hb_p", last)]]
    bank_a, bank_b = stretch[("vap", last)], stretch[("vbp", last)]
    means = [sum(bank_a) / len(bank_a), sum(bank_b) / len(bank_b)]
    zero = zero_referred(stretch[("x3.ha_p", last)] + stretch[("x3.hb_p", last)], means)

    # CLOCKS AND SP
    delays, edge = clock_figures(t, w, vdd, release)
    rows = [(t[k], w["sp"][k] - w["sn"][k]) for k in range(len(t)) if release < t[k] < end]
    sine = detector.fit_bank(rows, F_VCO)
    return {"toggles": toggles, "flag": 1 if flag_rises else 0, "replica": max(replica), "replica_zero": zero,
            "means": means,
            "half_rate": abs(means[0] - means[1]) / 2, "phase": phase, "delays": delays, "edge": edge,
            "sp_vpp": 2 * math.hypot(sine[0], sine[1])}


def zero_referred(replica, means):
    """The replica's in-lock sample at the banks' zero: its largest held sample less the mean of sspd's two banks.

    A deck's phase rests a little off the banks' zero (the lock deck's loop leaves up to LOCK_TOLERANCE, CI's trim
    another residual), and the replica's samples move with it at A_s, so only this difference is the same measure
    in two runs."""
    if not replica or len(means) != 2:
        raise sim.SimulationError("zero_referred: %d replica samples and %d bank means" % (len(replica), len(means)))
    centre = sum(means) / 2
    return max(abs(v - centre) for v in replica)


def lock_figures(corner):
    """The sweep's lock deck: the quiet stretch, A_s from the step below lock and the kicked sample's carried share."""
    t, w = detector.waves(corner, "lock", LOCK_SAVED)
    vdd = corner.vdd
    end, kick, step, stop = lock_schedule()
    found = quiet_figures(t, w, vdd)
    means = found["means"]

    # LOCK POINT AND A_S
    stepped = stepped_samples(t, w, vdd, step, "lock")
    slope = step_slope(means, stepped, STEP_RAD)
    residual = lock_residual(means, slope, LOCK_TOLERANCE)
    print("lock: loop opened at %.4f rad, %.4f rad from the banks' zero; A_s %.4f V/rad over a %.2f rad step "
          "(bank samples %s mV, then %s mV)" % (found["phase"], residual, slope, STEP_RAD,
                                               " ".join("%.2f" % (v * 1e3) for v in means),
                                               " ".join("%.2f" % (v * 1e3) for v in stepped)), file=sys.stderr)

    # CARRIED SHARE
    # The next sample is the other bank's, 5 ns later; a bank also dumps its held charge onto xp when it starts to
    # track again, so the kick reaches that bank's own next sample, 10 ns later.
    shares = {}
    for key, (plus_a, minus_a, plus_b, minus_b) in (("sspd", ("vap", "van", "vbp", "vbn")),
                                                    ("lockdet", ("x3.ha_p", "x3.ha_n", "x3.hb_p", "x3.hb_n"))):
        a = detector.held(t, w, "cks0", plus_a, minus_a, vdd, kick - LOGIC_CYCLE - 1e-9, before=step)
        b = detector.held(t, w, "cks1", plus_b, minus_b, vdd, kick - T_REF - 1e-9, before=step)
        if len(a) < 3 or len(b) < 2 or abs(a[1][0] - kick) > 0.5e-9:
            raise sim.SimulationError("lock: no bank A edge at the kick, or too few samples after it")
        shares[key] = (measure.carried_share(a[0][1], a[1][1], b[0][1], b[1][1], 0.01),
                       measure.carried_share(a[0][1], a[1][1], a[0][1], a[2][1], 0.01))
    found.update({"slope": slope, "residual": residual, "shares": shares,
                  "warm": warm_values(t, w, end, found["phase"] - residual, vdd)})
    return found


def time_mean(t, v, start, stop):
    """Time average of a waveform from start to stop, trapezoidal over its points."""
    if not t[0] <= start < stop <= t[-1]:
        raise sim.SimulationError("time_mean: %g to %g s lies outside the run" % (start, stop))
    sampler = detector.Sampler(t)
    points = [(start, v[0] if start == t[0] else sampler.at(v, start))]
    points += [(t[k], v[k]) for k in range(bisect.bisect_right(t, start), bisect.bisect_left(t, stop))]
    points.append((stop, sampler.at(v, stop)))
    area = sum((b - a) * (p + q) / 2 for (a, p), (b, q) in zip(points, points[1:]))
    return area / (stop - start)


def warm_values(t, w, end, phase, vdd):
    """The warm start a lock deck gives at the end of its quiet stretch: each recorded node's value over the last
    period pair (see WARM NODES), each sampler's held common mode over the same samples, and the settled lock
    phase."""
    start = end - 2 * LOGIC_CYCLE
    banks = [name for _, sampler in detector.WARM_LEVELS for bank in sampler for name in bank]
    missing = [name for node, coupled in detector.WARM_NODES for name in (node, coupled) if name and name not in w]
    missing += [name for name in banks if name not in w]
    if missing:
        raise sim.SimulationError("warm start: no %s in the waveforms" % ", ".join(sorted(set(missing))))
    warm = {WARM_PHASE: phase}
    for node, coupled in detector.WARM_NODES:
        if coupled is None:
            warm[node] = time_mean(t, w[node], start, end)
        else:
            across = [a - b for a, b in zip(w[coupled], w[node])]
            warm[node] = w[coupled][0] - time_mean(t, across, start, end)
    for name, sampler in detector.WARM_LEVELS:
        levels = [level for clock, plus, minus in sampler
                  for _, level in detector.held(t, w, clock, plus, minus, vdd, start, common=True, before=end)]
        if not levels:
            raise sim.SimulationError("warm start: no held sample of %s between %.4g and %.4g s" % (name, start, end))
        warm[name] = sum(levels) / len(levels)
    return warm


def ci_step_schedule():
    """CI's step below lock after the quiet stretch, timed as the lock deck's: the step, STEP_AFTER_EDGE after the
    first bank A edge, and the time from which the beats' cases may move the carrier, JUMP_AFTER after the last
    stepped sample's edge."""
    end = WARM_RELEASE + QUIET_SPAN
    edge = min(x for x in (sample_edge(2 * k) for k in range(400)) if x > end)
    return edge + STEP_AFTER_EDGE, edge + STEP_SAMPLES * LOGIC_CYCLE + JUMP_AFTER


def ci_job(corner, worst, warm, slope, swing):
    """CI's 6.4 GHz deck: from the warm start at the recorded lock phase the trimming loop runs until RST falls,
    the quiet stretch follows, then with RST high again the step below lock for A_s, and then, with the loop's
    phase taken off, each beat's worst case. Returns the job and the segments."""
    end = WARM_RELEASE + QUIET_SPAN
    lock = warm[WARM_PHASE]
    step, start = ci_step_schedule()
    segments, corners = ci_schedule(worst, start, lock - STEP_RAD)
    stop = segments[-1]["stop"] + DECISION_AFTER
    extra = [(step, 0.0), (step + detector.KICK_RAMP, -STEP_RAD)] + [(time, phase - lock) for time, phase in corners]
    text = detector.body(corner, lock, extra, int(stop / T_REF) + 2, rst_fall=WARM_RELEASE, saved=CI_SAVED,
                         loop_open=WARM_RELEASE, loop_drop=start, rst_rise=end, trim=slope, warm=warm, swing=swing)
    return detector.deck(corner, "ci", text, stop, saved=CI_SAVED, transient_op=False), segments


def sweep_job(corner, number, offset, swing):
    """One sweep deck: every beat at one offset, each over a whole period."""
    segments, corners = sweep_schedule(offset)
    stop = segments[-1]["stop"] + DECISION_AFTER
    name = "sweep%d" % number
    text = detector.body(corner, 0.0, corners, int(stop / T_REF) + 2, swing=swing)
    return detector.deck(corner, name, text, stop), segments


def case_figures(t, w, vdd, rises, falls, segment, cmp_rises):
    """A case's chain clock transitions to count (sample index, time in the period), its falls in the span, the
    samples after which the chain clock first rose and first fell (from a sample before the span on), CMP's rises in
    the span, the replica's peak sample and the lowest trip level of CMP's rises over the measured samples. A whole
    period counts as period_transitions gives it, a shorter span its rises. Every edge is read at its time less
    DECISION_DELAY."""
    rises, falls, cmp_rises = ([x - detector.DECISION_DELAY for x in edges] for edges in (rises, falls, cmp_rises))
    if segment["count"] == segment["samples"]:
        found = period_transitions(rises, falls, segment)
    else:
        found = case_rises(rises, segment)
    early = dict(segment, begin=segment["begin"] - T_REF, first=segment["first"] - 1)
    first_rise, first_fall = case_rises(rises, early), case_rises(falls, early)
    samples = []
    for clock, plus, minus in (("cks0", "x3.ha_p", "x3.ha_n"), ("cks1", "x3.hb_p", "x3.hb_n")):
        samples += [v for e, v in detector.held(t, w, clock, plus, minus, vdd, segment["begin"] - 0.5e-9,
                                                before=segment["stop"] - 0.5e-9)]
    if len(samples) != segment["count"]:
        raise sim.SimulationError("%s MHz beat: %d samples held, %d expected" % (segment["name"], len(samples),
                                                                              segment["count"]))
    cmp_found = [r for r in cmp_rises if segment["begin"] <= r < segment["stop"]]
    trips = trip_levels(t, w, vdd, cmp_found)
    return {"rises": found, "falls": case_rises(falls, segment), "rise": first_rise[0][0] if first_rise else None,
            "fall": first_fall[0][0] if first_fall else None, "peak": max(samples),
            "trip": min(trips) if trips else None, "cmp_rises": len(cmp_found)}


def period_fits(t, w, vdd, segment):
    """sspd's two banks fitted over a whole period, and their held common mode."""
    fits, common = [], []
    for clock, plus, minus in (("cks0", "vap", "van"), ("cks1", "vbp", "vbn")):
        fits.append(detector.fit_bank(detector.held(t, w, clock, plus, minus, vdd, segment["begin"] - 0.5e-9,
                                                    before=segment["stop"] - 0.5e-9), segment["beat"]))
        common += [v for e, v in detector.held(t, w, clock, plus, minus, vdd, segment["begin"] - 0.5e-9, common=True,
                                               before=segment["stop"] - 0.5e-9)]
    skew = (math.atan2(fits[1][1], fits[1][0]) - math.atan2(fits[0][1], fits[0][0]) + math.pi) % (2 * math.pi) - math.pi
    return fits, {"skew": skew / (2 * math.pi * F_VCO), "cm": (min(common), max(common))}


def held_common(t, w, vdd, segments):
    """Least and greatest common mode that sspd's banks held over the segments' measured samples."""
    common = []
    for segment in segments:
        for clock, plus, minus in (("cks0", "vap", "van"), ("cks1", "vbp", "vbn")):
            common += [v for e, v in detector.held(t, w, clock, plus, minus, vdd, segment["begin"] - 0.5e-9,
                                                   common=True, before=segment["stop"] - 0.5e-9)]
    if not common:
        raise sim.SimulationError("no held sample in the beat cases")
    return min(common), max(common)


def beat_windows(t, w, vdd, segments, flag_delay):
    """CI's beat cases: each beat's fewest and most toggles a window, and the trip levels of CMP's rises, with a
    line printed for each case.

    A beat that must flag counts the rises of its arc, which bound its count from below. The 8.33 MHz beat over the
    arcs of its rise and fall counts the rises of both, which bound its count from above where the sweep's whole
    period at that case held one rise and one fall of the chain clock, so the run fails unless its rise arc holds a
    rise and its fall arc a fall."""
    rises, falls = chain_edges(t, w, vdd)
    cmp_rises = detector.crossings(t, w["cmp"], vdd / 2, True)
    counted, trips = {}, []
    for segment in segments:
        name, part = segment["name"], segment["part"]
        case = case_figures(t, w, vdd, rises, falls, segment, cmp_rises)
        if name not in NEEDS_FLAG and part != "period" and not case[part + "s"]:
            raise sim.SimulationError("%s MHz beat: no chain clock %s in the arc of the sweep's %s sample, so its "
                                      "period is not bounded; rerun make lockdet-sweep" % (name, part, part))
        counted.setdefault(name, []).extend(offset for _, offset in case["rises"])
        if case["trip"] is not None:
            trips.append(case["trip"])
        print("%s MHz beat, offset %.2f, %s: chain clock rose after samples %s and fell after samples %s (%d CMP "
              "rises), peak sample %.1f mV" % (
                  name, segment["offset"], "whole period" if part == "period" else "arc of its %s, samples %s" % (
                      part, " ".join("%d" % ((segment["first"] + k) % segment["samples"])
                                     for k in range(segment["count"]))),
                  " ".join("%d" % k for k, _ in case["rises"]) or "none",
                  " ".join("%d" % k for k, _ in case["falls"]) or "none", case["cmp_rises"], case["peak"] * 1e3),
              file=sys.stderr)
    toggles = {}
    for name, beat in BEATS:
        parts = [segment["part"] for segment in segments if segment["name"] == name]
        if not parts:
            continue
        toggles[name] = window_range(counted[name], beat_samples(beat) * T_REF, flag_delay)
        if parts == ["period"]:
            bound = ""
        else:
            bound = " at least" if name in NEEDS_FLAG else " at most, with the sweep's whole period"
        print("%s MHz beat: %d to %d toggles a window%s" % (name, toggles[name][0], toggles[name][1], bound),
              file=sys.stderr)
    return toggles, trips


def count_figures(corner):
    """The chain at a 20 MHz beat: chain clock rises from RST release to FLAG, and FLAG's time after RST and after
    the last of them."""
    t, w = detector.waves(corner, "count")
    half = corner.vdd / 2
    period = 1 / COUNT_BEAT
    rises = chain_edges(t, w, corner.vdd)[0]
    cmp_counted = len([x for x in detector.crossings(t, w["cmp"], half, True) if T_RELEASE < x <= t[-1]])
    flag_rises = [x for x in detector.crossings(t, w["flag"], half, True) if x > T_RELEASE]
    until = flag_rises[0] if flag_rises else t[-1]
    counted = [x for x in rises if T_RELEASE < x <= until]
    flag_delay = until - counted[-1] if flag_rises and counted else 0.0
    periods = int((t[-1] - T_RELEASE - START_SETTLE) / period)
    offsets = measure.train_offsets(rises, T_RELEASE + START_SETTLE, period, periods, TRAIN_TOLERANCE)
    print("count: %d chain clock rises to FLAG (%d CMP rises after RST in the deck), FLAG %s, %.2f ns after the last "
          "of them; train periodic over %d periods" % (len(counted), cmp_counted, "up" if flag_rises else "never up",
                                                      flag_delay * 1e9, periods), file=sys.stderr)
    if len(offsets) != 1:
        raise sim.SimulationError("count: %d chain clock rises a beat period, expected one" % len(offsets))
    return {"count": len(counted), "flag_time": (until - T_RELEASE) if flag_rises else None, "flag_delay": flag_delay}


def loss_jobs(corner):
    """The reference-loss decks: REF stopped low and high, with the disturbance, and refdet on CKR. Their transient
    operating point takes 0.25 ns steps: on 1 ns steps it ended in NaN at ff in vcobuf's self-heating (failure note
    159)."""
    jobs = []
    for name, cycles, high in detector.LOSS_DECKS:
        stop = REF_EDGE + (cycles - 1) * T_REF + LOSS_SPAN
        text = detector.body(corner, 0.0, (), cycles, carrier_on=False, refdet=True, stop_high=high, disturbed=True,
                             saved=detector.LOSS_SAVED)
        jobs.append(detector.deck(corner, name, text, stop, detector.LOSS_STEP, detector.LOSS_SAVED))
    return jobs


def loss_figures(corner):
    """Per loss deck: (REF_LOST delay, late CKR edges, false flag while running); the late CKS edges are printed."""
    half = corner.vdd / 2
    found = {}
    for name, cycles, high in detector.LOSS_DECKS:
        t, w = detector.waves(corner, name, detector.LOSS_SAVED)
        delay, late, false_flag = measure.loss_response(t, w["ref"], w["ckr"], w["lost"], half, detector.LOSS_GUARD)
        last = REF_EDGE + (cycles - 1) * T_REF
        sampling = sum(len([x for x in detector.crossings(t, w[clock], half, True) if x > last + detector.LOSS_GUARD])
                       for clock in ("cks0", "cks1"))
        print("%s: REF_LOST %.1f ns after the last REF edge, %d CKR and %d CKS rising edges after it"
              % (name, delay * 1e9, late, sampling), file=sys.stderr)
        found[name] = (delay, late, false_flag)
    return found


def count_job(corner, slope, sp_vpp, swing):
    """The chain to FLAG on the aliased 20 MHz beat, its carrier scaled by A_s over SP's peak, with the step sensors of
    COUNT_SENSED and the start of the decision flops. The deck runs COUNT_TAIL past the time that the 16th toggle is
    due.

    It has no stop condition: ngspice reports the pause that ends one with the last error text it kept, so a run whose
    operating point had met an iteration limit on its way read as failed (failure note 232)."""
    stop = T_RELEASE + FLAG_COUNT / COUNT_BEAT + COUNT_TAIL
    text = detector.body(corner, 0.0, (), int(stop / T_REF) + 2, rst_fall=T_RELEASE, frequency=F_REF - COUNT_BEAT,
                         scale=slope / (sp_vpp / 2), swing=swing)
    flops = [(node, corner.vdd) for node in COUNT_FLOPS_HIGH]
    lines = [text, detector.start_line(flops)]
    lines += step_sensors(COUNT_SENSED)
    return detector.deck(corner, "count", "\n".join(lines), stop, COUNT_STEP)


def step_sensors(nodes):
    """For each node, a unity voltage-controlled source onto COUNT_SENSE_LOAD behind COUNT_SENSE_SERIES: the node is
    read and not loaded."""
    lines = []
    for k, node in enumerate(nodes):
        lines += ["ESENSE%d sense%d 0 %s 0 1" % (k, k, node),
                  "RSENSE%d sense%d sensed%d %g" % (k, k, k, COUNT_SENSE_SERIES),
                  "CSENSE%d sensed%d 0 %g" % (k, k, COUNT_SENSE_LOAD)]
    return lines


def beat_row(name, window, counted):
    """The row's verdict from a case's fewest and most toggles a window."""
    if name in NEEDS_FLAG:
        return counted and window[0] >= FLAG_COUNT
    return counted and window[1] < FLAG_COUNT


def report_common(quiet, count, loss, trips, sampling, slope_name, slope):
    if not trips:
        raise sim.SimulationError("beats: CMP never rose")
    sim.report(slope_name, slope)
    sim.report("sp_vpp_diff", quiet["sp_vpp"])
    sim.report("held_cm_min_v", sampling["cm"][0])
    sim.report("held_cm_max_v", sampling["cm"][1])
    sim.report("cks_edge_ps", quiet["edge"] * 1e12)
    sim.report("cks_skew_ps", (quiet["delays"][1] % T_REF - quiet["delays"][0] % T_REF) * 1e12)
    if "skew" in sampling:
        sim.report("sample_skew_ps", sampling["skew"] * 1e12)
    sim.report("lock_sample_mv", quiet["replica"] * 1e3)
    sim.report("lock_sample_zero_mv", quiet["replica_zero"] * 1e3)
    sim.report("trip_min_mv", min(trips) * 1e3)
    sim.report("half_rate_mv", quiet["half_rate"] * 1e3)
    sim.report("lock_toggles", quiet["toggles"])
    sim.report("flag_quiet", quiet["flag"])
    if count["flag_time"] is not None:
        sim.report("count_to_flag", count["count"])
        sim.report("flag_time_us", count["flag_time"] * 1e6)
    else:
        print("count: FLAG never rose, so count_to_flag is not printed and its row fails", file=sys.stderr)
    sim.report("refdet_flag_ns", loss["refstop"][0] * 1e9)
    sim.report("refdet_high_ns", loss["refhigh"][0] * 1e9)
    sim.report("ckr_parked_edges", sum(late for delay, late, false_flag in loss.values()))
    sim.report("refdet_false", 1 if any(false_flag for delay, late, false_flag in loss.values()) else 0)


def run_ci(corner):
    recorded = read_record(RECORD, corner.name)
    check_sums(recorded["sums"], current_sums(corner), corner.name)
    swing = recorded["figures"]["tank_vpp_diff"]
    print("sweep record at %s: the covered blocks, the tank's blocks, the deck code, the constants, the header, the "
          "kit's models and the simulator match; tank at %.4f V pp" % (corner.name, swing), file=sys.stderr)

    # LOCK, WORST CASES AND LOSS
    warm = recorded["warm"]
    print("warm start: lock phase %.4f rad, %s" % (warm[WARM_PHASE], ", ".join(
        "%s %.4f %s" % (node, warm[node], "K" if node in WARM_KELVIN else "V")
        for node, _ in detector.WARM_NODES + detector.WARM_LEVELS)),
          file=sys.stderr)
    job, segments = ci_job(corner, recorded["worst"], warm, recorded["figures"]["as_v_per_rad"], swing)
    jobs = [job] + loss_jobs(corner)
    sim.run_decks(jobs)
    with open(os.path.join(job[0], "ngspice.log"), errors="replace") as handle:
        pinned_op(handle.read())
    t, w = detector.waves(corner, "ci", CI_SAVED)
    vdd = corner.vdd
    quiet = quiet_figures(t, w, vdd, WARM_RELEASE, warm[WARM_PHASE])
    step, _ = ci_step_schedule()
    stepped = stepped_samples(t, w, vdd, step, "ci")
    slope = step_slope(quiet["means"], stepped, STEP_RAD)
    residual = lock_residual(quiet["means"], slope, LOCK_TOLERANCE)
    print("lock: loop opened at %.4f rad, %.4f rad from the banks' zero; A_s %.4f V/rad over a %.2f rad step (bank "
          "samples %s mV, then %s mV)" % (quiet["phase"], residual, slope, STEP_RAD,
                                         " ".join("%.2f" % (v * 1e3) for v in quiet["means"]),
                                         " ".join("%.2f" % (v * 1e3) for v in stepped)), file=sys.stderr)

    # SAMPLING
    # A whole 8.33 MHz period gives the banks' fits and so the sampling skew; over arcs the held common mode is read
    # from every beat case.
    periods = [segment for segment in segments if segment["name"] == "8p3" and segment["part"] == "period"]
    fitted = None
    if periods:
        fits, sampling = period_fits(t, w, vdd, periods[0])
        fitted = fitted_slope(fits)
        print("8.33 MHz beat's fit: A_s %.4f V/rad" % fitted, file=sys.stderr)
    else:
        sampling = {"cm": held_common(t, w, vdd, segments)}

    # AGAINST THE RECORD
    # The run's own A_s and in-lock sample must be the record's, so that the record's worst cases and the count
    # deck's scale hold for the circuit that CI runs.
    differ = record_match({"as_v_per_rad": slope, "lock_sample_zero_mv": quiet["replica_zero"] * 1e3},
                          recorded["figures"])
    print("against the record: A_s %+.2f %%, the replica's in-lock sample at the banks' zero %.2f mV, %+.2f %% (%.2f "
          "mV as it rests, %.4f rad off the zero)" % (differ["as_v_per_rad"], quiet["replica_zero"] * 1e3,
                                                     differ["lock_sample_zero_mv"], quiet["replica"] * 1e3, residual),
          file=sys.stderr)
    loss = loss_figures(corner)

    # COUNT
    # The count deck's carrier is scaled by the run's own A_s from its step below lock, the measure of the sweep's
    # count deck: a carrier 6 % smaller (the 8.33 MHz fit's A_s) lost a count at ff (failure note 103).
    print("count: carrier scaled by the run's A_s %.4f V/rad" % slope, file=sys.stderr)
    count_deck = count_job(corner, slope, quiet["sp_vpp"], swing)
    sim.run_decks([count_deck])
    count = count_figures(corner)
    counted = count["count"] == FLAG_COUNT and count["flag_time"] is not None

    # BEATS
    toggles, trips = beat_windows(t, w, vdd, segments, count["flag_delay"])
    spent = detector.deck_cpu(corner, [os.path.basename(folder) for folder, _ in jobs + [count_deck]])
    print("all decks: %.0f s CPU" % spent, file=sys.stderr)

    report_common(quiet, count, loss, trips, sampling, "as_v_per_rad", slope)
    if fitted is not None:
        sim.report("as_fit_v_per_rad", fitted)
    sim.report("as_record_pct", differ["as_v_per_rad"])
    sim.report("lock_sample_record_pct", differ["lock_sample_zero_mv"])
    for name, _ in BEATS:
        sim.report("toggles_%smhz" % name, toggles[name][0])
    sim.report("toggles_8p3mhz_best", toggles["8p3"][1])
    for name in NEEDS_FLAG:
        sim.report("flag_%smhz" % name, 1 if beat_row(name, toggles[name], counted) else 0)
    sim.report("flag_8p3mhz", 0 if beat_row("8p3", toggles["8p3"], counted) else 1)


def pinned_op(log):
    """Fails where a warm deck's operating point fell back to the transient one, which does not hold the .ic nodes
    and so would start the deck cold."""
    if "transient op" in log.lower():
        raise sim.SimulationError("ci: the operating point fell back to a transient one, so the warm start was lost")


def run_sweep(corner, reuse=None):
    commit, changed = record.git_commit(RECORD_FILES)
    reused = []
    if reuse:
        check_reuse(corner, reuse)
    tank = tank_swing(corner)
    swing = tank["swing"]

    # LOCK, EVERY CASE AND LOSS
    jobs = [lock_job(corner, swing)]
    decks = []
    for number, offset in enumerate(SWEEP_OFFSETS):
        job, segments = sweep_job(corner, number, offset, swing)
        jobs.append(job)
        decks.append((os.path.basename(job[0]), segments))
    jobs += loss_jobs(corner)

    # The count deck needs the lock deck's A_s, so it joins the queue as soon as that deck is done.
    workers = max(1, int(os.environ.get("TALLY_WORKERS", "1")))
    lock, count, lock_error = None, None, None
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_or_error, job, reuse, reused) for job in jobs]
        if futures[0].result() is None:
            try:
                lock = lock_figures(corner)
            except sim.SimulationError as error:
                lock_error = str(error)
            else:
                count_future = pool.submit(run_or_error, count_job(corner, lock["slope"], lock["sp_vpp"], swing),
                                           reuse, reused)
        outcomes = [future.result() for future in futures]
        if lock is not None:
            outcomes.append(count_future.result())
            jobs.append((os.path.join(corner.folder, "count"), ""))
    failed = {os.path.basename(folder): error for (folder, _), error in zip(jobs, outcomes) if error is not None}
    if lock_error:
        failed["lock"] = lock_error
    loss = loss_figures(corner) if not [name for name, _, _ in detector.LOSS_DECKS if name in failed] else None
    if lock is not None and "count" not in failed:
        try:
            count = count_figures(corner)
        except sim.SimulationError as error:
            failed["count"] = str(error)
    counted = count is not None and count["count"] == FLAG_COUNT and count["flag_time"] is not None

    # CASES
    vdd = corner.vdd
    cases, trips, sampling = [], [], None
    for name, segments in decks:
        if name in failed:
            cases += [{"name": segment["name"], "offset": segment["offset"], "failed": failed[name]}
                      for segment in segments]
            continue
        t, w = detector.waves(corner, name)
        rises, falls = chain_edges(t, w, vdd)
        cmp_rises = detector.crossings(t, w["cmp"], vdd / 2, True)
        for segment in segments:
            try:
                case = case_figures(t, w, vdd, rises, falls, segment, cmp_rises)
            except sim.SimulationError as error:
                cases.append({"name": segment["name"], "offset": segment["offset"], "failed": str(error)})
                failed["%s at %.2f" % (segment["name"], segment["offset"])] = str(error)
                continue
            period = segment["samples"] * T_REF
            window = window_range([offset for _, offset in case["rises"]], period,
                                  count["flag_delay"] if count else 0.0)
            cases.append({"name": segment["name"], "offset": segment["offset"], "rises": len(case["rises"]),
                          "cmp_rises": case["cmp_rises"], "rise": case["rise"] if case["rises"] else None,
                          "fall": case["fall"] if case["rises"] else None, "peak": case["peak"],
                          "trip": case["trip"], "window": window,
                          "met": beat_row(segment["name"], window, counted)})
            if case["trip"] is not None:
                trips.append(case["trip"])
            if sampling is None and segment["name"] == "8p3":
                _, sampling = period_fits(t, w, vdd, segment)
    worst = worst_cases(cases)

    # RECORD
    sums = current_sums(corner)
    tank_line = ("The tank in lock (the loop bench's preset deck on bgr and ldo): %.4f V pp on band %d at VI %.4f V, "
                 "%.3f MHz; its band and preset decks took %.0f s of CPU." % (swing, tank["band"], tank["vi"],
                                                                        tank["f_hz"] / 1e6, tank["cpu"]))
    figures = {"tank_vpp_diff": swing}
    if lock is not None:
        lock_line = ("In lock (the lock deck): A_s %.4f V/rad over a %.2f rad step below lock, the replica's in-lock "
                     "sample %.2f mV with the phase %.4f rad off the banks' zero (%.2f mV at the zero), %d chain clock "
                     "toggles a window; a kicked sample carries %.1f %% into sspd's next and %.1f %% into the "
                     "replica's next." % (lock["slope"], STEP_RAD, lock["replica"] * 1e3, lock["residual"],
                                          lock["replica_zero"] * 1e3, lock["toggles"],
                                          lock["shares"]["sspd"][0] * 100, lock["shares"]["lockdet"][0] * 100))
        figures.update({"as_v_per_rad": lock["slope"], "lock_sample_zero_mv": lock["replica_zero"] * 1e3})
    else:
        lock_line = "The lock deck failed: %s." % (failed["lock"].splitlines() or ["no reason"])[0]
    lock_line = tank_line + " " + lock_line
    if count is None or not counted:
        lock_line += " The chain did not count exactly %d toggles to FLAG, so no window count can be met." % FLAG_COUNT
    if reused:
        lock_line += (" The decks %s were not run again: their waveforms are those of earlier sweep runs of the same "
                      "deck texts (bench/lockdet.py --reuse)." % ", ".join(sorted(reused)))
    write_record(RECORD, corner.name, render_section(corner.name, commit, changed, sums, cases, worst, lock_line,
                                                     figures, lock["warm"] if lock is not None else None))
    print("sweep record written for %s on %s" % (corner.name, commit), file=sys.stderr)
    names = [os.path.basename(folder) for folder, _ in jobs if os.path.basename(folder) not in failed]
    print("all decks: %.0f s CPU" % detector.deck_cpu(corner, names), file=sys.stderr)
    if failed:
        raise sim.SimulationError("sweep decks failed (recorded): %s" % ", ".join(sorted(failed)))

    # FIGURES: each beat's row at its worst case
    report_common(lock, count, loss, trips, sampling, "as_v_per_rad", lock["slope"])
    sim.report("tank_vpp_diff", swing)
    for key in ("sspd", "lockdet"):
        sim.report("carry_%s_pct" % key, lock["shares"][key][0] * 100)
        sim.report("carry_%s_bank_pct" % key, lock["shares"][key][1] * 100)
    for name, _ in BEATS:
        mine = [case for case in cases if case["name"] == name]
        sim.report("toggles_%smhz" % name, min(case["window"][0] for case in mine))
        sim.report("toggles_%smhz_best" % name, max(case["window"][1] for case in mine))
    for name in NEEDS_FLAG:
        sim.report("flag_%smhz" % name, 1 if all(case["met"] for case in cases if case["name"] == name) else 0)
    sim.report("flag_8p3mhz", 0 if all(case["met"] for case in cases if case["name"] == "8p3") else 1)


def run_or_error(job, reuse=None, reused=None):
    """Run one deck, or with reuse take its results from the same deck of an earlier sweep run where there is one
    (its name then joins reused); a failure comes back as text instead of stopping the others."""
    try:
        if reuse and reuse_deck(job, reuse):
            reused.append(os.path.basename(job[0]))
        else:
            sim.run_deck(*job)
        return None
    except sim.SimulationError as error:
        return str(error)


def check_reuse(corner, reuse):
    """Fails unless an earlier sweep run's folder holds this corner's header and the same covered blocks, since a
    deck's text names its netlist by path alone and reused waveforms must come from the circuit recorded."""
    texts = []
    for path in (corner.header, corner.netlist):
        earlier = os.path.join(reuse, os.path.basename(path))
        if not os.path.isfile(earlier):
            raise sim.SimulationError("reuse: %s has no %s" % (reuse, os.path.basename(path)))
        with open(path) as now, open(earlier) as then:
            texts.append((now.read(), then.read()))
    (header, earlier_header), (netlist, earlier_netlist) = texts
    if header != earlier_header:
        raise sim.SimulationError("reuse: %s ran another corner's header" % reuse)
    differ = [name for name in COVERED
              if record.subckt_text(netlist, name) != record.subckt_text(earlier_netlist, name)]
    if differ:
        raise sim.SimulationError("reuse: %s ran other netlists of %s" % (reuse, ", ".join(differ)))


def reuse_deck(job, reuse):
    """Copies an earlier run's deck folder into this run where its deck is this one, include paths aside, and says
    whether it did; a copied run that failed fails."""
    folder, text = job
    name = os.path.basename(folder)
    saved = os.path.join(reuse, name)
    if not os.path.isfile(os.path.join(saved, "deck.sp")):
        return False
    with open(os.path.join(saved, "deck.sp")) as handle:
        old = handle.read()
    if record.without_includes(old) != record.without_includes(text):
        return False
    os.makedirs(folder, exist_ok=True)
    for item in os.listdir(saved):
        with open(os.path.join(saved, item), "rb") as source, open(os.path.join(folder, item), "wb") as target:
            target.write(source.read())
    with open(os.path.join(folder, "ngspice.log"), errors="replace") as handle:
        bad = sim.log_failures(handle.read())
    if bad:
        raise sim.SimulationError("%s: the reused run failed (%s)" % (name, ", ".join(bad)))
    return True


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", choices=("ci", "sweep"), default="ci")
    parser.add_argument("--reuse", help="an earlier sweep run's folder, whose decks are read again where this code "
                                        "writes the same deck")
    arguments = parser.parse_args()
    corner = sim.Corner()
    if arguments.run == "sweep":
        run_sweep(corner, arguments.reuse)
    else:
        run_ci(corner)


if __name__ == "__main__":
    sim.main(run)
