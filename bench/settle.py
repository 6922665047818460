"""Search settling on transistors: the tank after a bank step with PRE on, and VC and VI under PRE.

`make settle CORNER=typ|ss|ff` runs it through signoff sim and rewrites that corner's section of
doc/search-settling.md, whose head (NOTE below) says how each figure is taken. No row uses the bench, so CI never
runs it. The step decks cost some 3 CPU s a nanosecond at typ, so each is kept to STOP_NS, and the decks run on up
to three workers (TALLY_WORKERS).
"""

import math
import os
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cmlbias  # noqa: E402
import measure  # noqa: E402
import record  # noqa: E402
import sim  # noqa: E402
import top  # noqa: E402

VREG = top.VREG
EDGE_PS = 50
STEP_PS = top.STEP_PS

# STEP DECKS
# 4 to 2 and 4 to 6 are the search's first steps, and 3 to 4 switches all three bits at once.
STEPS = ((4, 2), (4, 6), (3, 4))
STEP_AT_NS = 12.0
STOP_NS = 56.0
TRACK_PERIODS = 12
TOLERANCES_HZ = (1e6, 0.3e6)
TAIL_NS = 20.0
MOST_DRIFT_HZ = 0.1e6
BEFORE_NS = 6.0
TAIL_LEVELS_HZ = (3e6, 0.3e6)
SHORTEST_TAU_NS = 0.3
AMPLITUDE_SHARE = 0.01
# 1 mV of VI is some 0.15 MHz at the vco bench's K_I on band 3, half the tighter tolerance.
VI_SHARE_V = 1e-3

# Sparse comes first, since with KLU the operating point reported a singular matrix at the lpf's bypass inverters
# (typ). The PRE decks carry rshunt too, since without it the operating point at ss reported one at the vco's
# varactor gates.
SOLVER_ORDER = ("sparse gmin=1e-10",) + tuple(s for s in top.SOLVER_SETTINGS if s != "sparse gmin=1e-10")

# PRE DECKS
PRE_AT_NS = 10.0
PRE_STOP_US = 6.0
PRE_MAX_STEP_NS = 2.0
TOLERANCES_V = (10e-3, 2e-3)
TAU_LEVELS_V = (30e-3, 3e-3)
# The logic's PRESET and BIAS times as they stand, at which VC's and VI's offsets are read.
READ_AT_US = (0.6, 1.0)
# Label, VC and VI at the start (None: VREG/2, lpf's V_B unloaded), VREG's ramp from 0 V before PRE's edge (us),
# and whether PRE is already high through the ramp. With PRE low while VREG rises, VC and VI float and C_I and C2
# carry them with it; the last row holds PRE from t = 0, as the logic's reset value does.
POWER_UP_RAMP_US = 1.0
PRE_STARTS = (
    ("0 V (the helper's low rail)", 0.0, 0.0, None, False),
    ("VREG (the helper's high rail)", VREG, VREG, None, False),
    ("VI at 0 V, VC at V_B", None, 0.0, None, False),
    ("VI at VREG, VC at V_B", None, VREG, None, False),
    ("power-up, 0 V as VREG rises over %g us" % POWER_UP_RAMP_US, 0.0, 0.0, POWER_UP_RAMP_US, False),
    ("power-up, PRE high as VREG rises over %g us" % POWER_UP_RAMP_US, 0.0, 0.0, POWER_UP_RAMP_US, True),
)
MOST_WORKERS = 3

DOC = os.path.join(sim.ROOT, "doc", "search-settling.md")
RECORD_FILES = ["bench/settle.py", "bench/top.py", "analog"]


# DECK PARTS
def inverter(output, source_node):
    return "\n".join([
        "XI%sN %s %s 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u" % (output, output,
                                                                                              source_node),
        "XI%sP %s %s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u" % (output, output,
                                                                                              source_node),
    ])


def control_bit(corner, name, output, before, after=None, step_ns=None):
    """A 1.2 V logic bit (0 or 1) through an sg13_lv inverter and its lvlup onto the VREG-level node output, stepped
    from before to after at step_ns with a 50 ps edge at the inverter's input."""
    after = before if after is None else after
    first, last = corner.vdd * (1 - before), corner.vdd * (1 - after)
    if before == after:
        source = "%g" % first
    else:
        source = "PWL(0 %g %.6gn %g %.6gn %g)" % (first, step_ns, first, step_ns + EDGE_PS / 1e3, last)
    return "\n".join([
        "V%sS %ss 0 %s" % (name, name, source),
        inverter(name, name + "s"),
        "C_W%s %s 0 4f" % (name, name),
        "XLV%s vdd vreg 0 %s %s lvlup" % (name, name, output),
    ])


def code_bits(code):
    """B2, B1, B0 of a bank code."""
    if not 0 <= code < top.BANDS:
        raise sim.SimulationError("bank code %r outside 0..%d" % (code, top.BANDS - 1))
    return [(code >> k) & 1 for k in (2, 1, 0)]


def supplies(corner, ramp_us=None):
    """VDDH and VREG (2.5 V through 0.5 ohm), VREG rising from 0 V over ramp_us where it is given."""
    regulated = "%g" % VREG if ramp_us is None else "PWL(0 0 %gu %g)" % (ramp_us, VREG)
    return "\n".join([
        "VDDH vddh 0 %g" % corner.vddh,
        "VSUP_VCO vsup 0 " + regulated,
        "RSUP_VCO vsup vreg 0.5",
    ])


def step_deck(corner, start, end, settings):
    before, after = code_bits(start), code_bits(end)
    body = "\n".join([
        supplies(corner),
        cmlbias.bandgap("ibd", "ibsi", "ibsq", "ibh1", "ibh2", oscillator="ibt"),
        "XVCO vreg 0 tp tn vp vi b2_h b1_h b0_h enh ibt vco",
        top.tank_loads(corner),
        "XDIVH2 vregl 0 h1p h1n h2p h2n enh ibh2 div2h",
        "C_WH2P h2p 0 3f",
        "C_WH2N h2n 0 3f",
        control_bit(corner, "bank2", "b2_h", before[0], after[0], STEP_AT_NS),
        control_bit(corner, "bank1", "b1_h", before[1], after[1], STEP_AT_NS),
        control_bit(corner, "bank0", "b0_h", before[2], after[2], STEP_AT_NS),
        control_bit(corner, "en", "enh", 1),
        control_bit(corner, "pre", "pre_h", 1),
        control_bit(corner, "byp", "byp_h", 0),
        "XLPF vreg 0 ipump iint vp vi vc byp_h pre_h lpf",
        "C_WVP vp 0 4f",
        "C_WVI vi 0 4f",
        "IKICK tp tn pulse(0 %gm 0 10p 10p 50p 1)" % top.KICK_MA,
        ".options method=trap rshunt=1e12 abstol=1e-10 vntol=1e-5",
        ".options " + settings,
        ".tran %gp %gn 0 %gp" % (STEP_PS, STOP_NS, STEP_PS),
    ])
    control = "\n".join([
        "run",
        "let vd = v(tp) - v(tn)",
        "wrdata tank.txt vd v(vi)",
    ])
    return sim.deck_text(corner, "bank step %d to %d, PRE on" % (start, end), body, control=control)


def pre_at_ns(ramp_us):
    return PRE_AT_NS + (ramp_us * 1e3 if ramp_us else 0.0)


def pre_deck(corner, vc, vi, ramp_us, settings, held=False):
    """PRE from the logic PRE_AT_NS after VREG is up, with VC and VI starting at vc and vi (vc None: VC starts at
    VREG/2, lpf's V_B unloaded); with held, PRE is high from t = 0 and the times still run from that instant."""
    start_vc = VREG / 2 if vc is None else vc
    body = "\n".join([
        supplies(corner, ramp_us),
        "VIBT ibt 0 0",
        "VB0 bits 0 0",
        "XVCO vreg 0 tp tn vp vi bits bits bits 0 ibt vco",
        control_bit(corner, "pre", "pre_h", 1) if held else control_bit(corner, "pre", "pre_h", 0, 1,
                                                                         pre_at_ns(ramp_us)),
        control_bit(corner, "byp", "byp_h", 0),
        "XLPF vreg 0 ipump iint vp vi vc byp_h pre_h lpf",
        "C_WVP vp 0 4f",
        "C_WVI vi 0 4f",
        cmlbias.bandgap(helper_pump="ibf"),
        "VUP up 0 0",
        "VDN dn 0 0",
        "VENF en_fll 0 0",
        "XFLL vreg vdd 0 up dn en_fll vi ibf fllpump",
        "VVIM vim_en 0 0",
        "XVIM vreg vdd 0 vi vim_en lo hi vimon",
        "VDD vdd 0 %g" % corner.vdd,
        ".ic v(vc)=%g v(vi)=%g" % (start_vc, vi),
        ".options method=trap rshunt=1e12",
        ".options " + settings,
        ".tran 0.1n %gn 0 %gn" % (pre_at_ns(ramp_us) + PRE_STOP_US * 1e3, PRE_MAX_STEP_NS),
    ])
    control = "\n".join([
        "run",
        "wrdata pre.txt v(vc) v(vi) v(xlpf.vb) v(pre_h)",
    ])
    title = "PRE from VC %s, VI %g V" % ("V_B" if vc is None else "%g V" % vc, vi)
    if ramp_us:
        title += ", VREG rising over %g us %s" % (ramp_us, "with PRE high" if held else "before it")
    return sim.deck_text(corner, title, body, control=control)


# MEASUREMENTS
def frequency_track(times, values, start, stop, periods=TRACK_PERIODS):
    """(middle time, frequency) over `periods` periods (even) of the rising zero crossings between start and stop,
    moved on by two periods; fails with fewer crossings than one window needs."""
    if periods < 2 or periods % 2:
        raise sim.SimulationError("frequency_track: %r periods, an even count is needed" % periods)
    found = [t for t in measure.rising_zeros(times, values) if start <= t <= stop]
    if len(found) < periods + 1:
        raise sim.SimulationError("%d rising zero crossings between %.4g and %.4g s: not oscillating"
                                  % (len(found), start, stop))
    track = []
    for k in range(0, len(found) - periods, 2):
        span = found[k + periods] - found[k]
        if span <= 0.0:
            raise sim.SimulationError("frequency_track: crossings out of order at %.4g s" % found[k])
        track.append((0.5 * (found[k] + found[k + periods]), periods / span))
    return track


def final_value(track, tail, most_drift):
    """Mean of the track over its last `tail` seconds; fails where the two halves of that tail differ by more than
    most_drift (not settled by the end of the run)."""
    if not track:
        raise sim.SimulationError("final_value: empty track")
    end = track[-1][0]
    inside = [(t, f) for t, f in track if t >= end - tail]
    first = [f for t, f in inside if t < end - tail / 2]
    last = [f for t, f in inside if t >= end - tail / 2]
    if len(first) < 2 or len(last) < 2:
        raise sim.SimulationError("final_value: %d points in the last %.3g s" % (len(inside), tail))
    drift = sum(last) / len(last) - sum(first) / len(first)
    if abs(drift) > most_drift:
        raise sim.SimulationError("still drifting at the end of the run: %.4g over the last %.3g s" % (drift, tail))
    return sum(f for _, f in inside) / len(inside)


def settle_time(track, since, final, tolerance):
    """Time after `since` of the first point of the track from which every later one stays within tolerance of
    final; fails with no point after since or when the last point is outside."""
    after = [(t, f) for t, f in track if t > since]
    if not after:
        raise sim.SimulationError("settle_time: no point after %.4g s" % since)
    if abs(after[-1][1] - final) > tolerance:
        raise sim.SimulationError("settle_time: still %.4g off at %.4g s" % (after[-1][1] - final, after[-1][0]))
    k = len(after)
    while k > 0 and abs(after[k - 1][1] - final) <= tolerance:
        k -= 1
    return after[k][0] - since


def first_within(track, since, final, tolerance):
    """Time after since of the first point within tolerance of final; fails where none is."""
    for t, f in track:
        if t > since and abs(f - final) <= tolerance:
            return t - since
    raise sim.SimulationError("first_within: never within %.4g of %.6g after %.4g s" % (tolerance, final, since))


def window_swing(times, values, track, periods=TRACK_PERIODS):
    """Peak-to-peak of values over each window of the track (its middle +- periods/2 periods); fails with fewer than
    four samples a period."""
    swings = []
    k = 0
    for middle, frequency in track:
        half = 0.5 * periods / frequency
        while k < len(times) and times[k] < middle - half:
            k += 1
        inside = []
        j = k
        while j < len(times) and times[j] <= middle + half:
            inside.append(values[j])
            j += 1
        if len(inside) < 4 * periods:
            raise sim.SimulationError("window_swing: %d samples around %.4g s" % (len(inside), middle))
        swings.append((middle, max(inside) - min(inside)))
    return swings


def sample_at(times, values, instants):
    """values, linearly interpolated at each of instants (ascending); fails outside the waveform."""
    out, k = [], 1
    for t in instants:
        if t < times[0] or t > times[-1]:
            raise sim.SimulationError("sample_at: %.4g s outside the waveform" % t)
        while times[k] < t:
            k += 1
        span = times[k] - times[k - 1]
        share = (t - times[k - 1]) / span if span > 0 else 0.0
        out.append(values[k - 1] + (values[k] - values[k - 1]) * share)
    return out


def window_means(times, values, track, periods=TRACK_PERIODS):
    """Time average of values over each window of the track, so that the tank's ripple on a node drops out; fails
    where a window reaches outside the waveform."""
    integral = [0.0]
    for k in range(1, len(times)):
        integral.append(integral[-1] + 0.5 * (values[k] + values[k - 1]) * (times[k] - times[k - 1]))
    means = []
    for middle, frequency in track:
        half = 0.5 * periods / frequency
        ends = sample_at(times, integral, [middle - half, middle + half])
        means.append((middle, (ends[1] - ends[0]) / (2 * half)))
    return means


def leaves_band(times, values, target, tolerance, since):
    """Time after since when |value - target| last falls to tolerance, interpolated; 0 when it never leaves; fails
    when the waveform ends outside."""
    if abs(values[-1] - target) > tolerance:
        raise sim.SimulationError("still %.4g V off at the end (%.4g s)" % (values[-1] - target, times[-1]))
    last = None
    for k in range(1, len(times)):
        if times[k] <= since:
            continue
        if abs(values[k - 1] - target) > tolerance >= abs(values[k] - target):
            a, b = abs(values[k - 1] - target), abs(values[k] - target)
            last = times[k - 1] + (times[k] - times[k - 1]) * (a - tolerance) / (a - b)
    return 0.0 if last is None else max(0.0, last - since)


def farthest_after(times, values, target, since):
    """Largest |value - target| after since, signed."""
    after = [v - target for t, v in zip(times, values) if t > since]
    if not after:
        raise sim.SimulationError("farthest_after: nothing after %.4g s" % since)
    return max(after, key=abs)


def time_constant(times, values, target, high, low, since):
    """Exponential time constant from the times |value - target| last falls through high and through low; fails
    where it never leaves high after since."""
    if not high > low > 0.0:
        raise sim.SimulationError("time_constant: levels %g and %g" % (high, low))
    farthest = farthest_after(times, values, target, since)
    if abs(farthest) <= high:
        raise sim.SimulationError("time_constant: at most %.4g off after %.4g s, inside %g" % (farthest, since, high))
    t_high = leaves_band(times, values, target, high, since)
    t_low = leaves_band(times, values, target, low, since)
    if t_low <= t_high:
        raise sim.SimulationError("time_constant: falls through %g at %.4g s, not after %g at %.4g s"
                                  % (low, t_low, high, t_high))
    return (t_low - t_high) / math.log(high / low)


# STEP RESULTS
def read_step(folder, start, end):
    times, tank, vi = sim.read_columns(os.path.join(folder, "tank.txt"), 2)
    step = STEP_AT_NS * 1e-9
    stop = STOP_NS * 1e-9
    if times[-1] < stop * 0.999:
        raise sim.SimulationError("%s stopped at %.4g s" % (folder, times[-1]))
    track = frequency_track(times, tank, top.KICK_SETTLE_NS * 1e-9, stop)
    before = [(t, f) for t, f in track if step - BEFORE_NS * 1e-9 <= t <= step - 0.5e-9]
    where = "%s, before the step" % folder
    try:
        f_before = final_value(before, BEFORE_NS * 1e-9, MOST_DRIFT_HZ)
    except sim.SimulationError as error:
        raise sim.SimulationError("%s: %s" % (where, error))
    final = final_value(track, TAIL_NS * 1e-9, MOST_DRIFT_HZ)
    errors = [(t, abs(f - final)) for t, f in track]
    vi_means = window_means(times, vi, track)
    vi_before = [v for t, v in vi_means if step - BEFORE_NS * 1e-9 <= t <= step - 0.5e-9]
    vi_start = sum(vi_before) / len(vi_before)
    swings = window_swing(times, tank, track)
    tail_swing = [v for t, v in swings if t >= track[-1][0] - TAIL_NS * 1e-9]
    swing_final = sum(tail_swing) / len(tail_swing)
    outcome = {
        "start": start, "end": end, "f_before": f_before, "f_final": final,
        "first_1mhz": first_within(track, step, final, TOLERANCES_HZ[0]),
        "tail_tau": time_constant([t for t, _ in errors], [e for _, e in errors], 0.0, TAIL_LEVELS_HZ[0],
                                  TAIL_LEVELS_HZ[1], step),
        "vi_peak": farthest_after([t for t, _ in vi_means], [v for _, v in vi_means], vi_start, step),
        "swing": swing_final,
        "swing_settle": settle_time(swings, step, swing_final, AMPLITUDE_SHARE * swing_final),
    }
    for tolerance in TOLERANCES_HZ:
        outcome[tolerance] = settle_time(track, step, final, tolerance)
    return outcome


# PRE RESULTS
def read_pre(folder, label, ramp_us=None):
    times, vc, vi, vb, pre_h = sim.read_columns(os.path.join(folder, "pre.txt"), 4)
    since = pre_at_ns(ramp_us) * 1e-9
    if times[-1] < since + PRE_STOP_US * 1e-6 * 0.999:
        raise sim.SimulationError("%s stopped at %.4g s" % (folder, times[-1]))
    if pre_h[-1] < 0.9 * VREG:
        raise sim.SimulationError("%s: PRE_H at %.3g V, not high" % (folder, pre_h[-1]))
    target = vb[-1]
    outcome = {"label": label, "v_b": target, "vb_excursion": farthest_after(times, vb, target, since),
               "vc_start": sample_at(times, vc, [since])[0], "vi_start": sample_at(times, vi, [since])[0]}
    instants = [since + t * 1e-6 for t in READ_AT_US]
    outcome["offsets"] = list(zip([v - target for v in sample_at(times, vc, instants)],
                                  [v - target for v in sample_at(times, vi, instants)]))
    for name, values in (("vc", vc), ("vi", vi)):
        for tolerance in TOLERANCES_V:
            outcome[(name, tolerance)] = leaves_band(times, values, target, tolerance, since)
        outcome[(name, "tau")] = time_constant(times, values, target, TAU_LEVELS_V[0], TAU_LEVELS_V[1], since)
    return outcome


# RUNS
def workers(count):
    wanted = int(os.environ.get("TALLY_WORKERS", str(MOST_WORKERS)))
    return max(1, min(wanted, MOST_WORKERS, count))


def run_all(corner):
    jobs = []
    for start, end in STEPS:
        folder = os.path.join(corner.folder, "step_%d_%d" % (start, end))
        jobs.append((folder, step_deck(corner, start, end, SOLVER_ORDER[0]), SOLVER_ORDER))
    pre_jobs = [(os.path.join(corner.folder, "pre_%d" % k),
                 pre_deck(corner, vc, vi, ramp, SOLVER_ORDER[0], held), SOLVER_ORDER)
                for k, (_, vc, vi, ramp, held) in enumerate(PRE_STARTS)]
    with ThreadPoolExecutor(max_workers=workers(len(jobs))) as pool:
        step_runs = [pool.submit(top.run_oscillator, job) for job in jobs]
        pre_runs = [pool.submit(top.run_oscillator, job) for job in pre_jobs]
        for run in step_runs + pre_runs:
            run.result()
    steps = [read_step(folder, start, end) for (folder, _, _), (start, end) in zip(jobs, STEPS)]
    pres = [read_pre(folder, label, ramp) for (folder, _, _), (label, _, _, ramp, _) in zip(pre_jobs, PRE_STARTS)]
    return steps, pres


# RECORD
NOTE = """Generated by bench/settle.py (`make settle CORNER=typ|ss|ff`), one section a corner naming its run, and not
edited by hand.

# Search settling

These are the transistor figures for the logic's fixed times in the cold start. SETTLE_CYCLES follows each bank step
with PRE on, and BIAS and PRESET_CYCLES give PRE the time to bring VC and VI to V_B.

For a bank step we run the vco with the tank loads of the vco bench and the lpf holding VC and VI with PRE on, as in
SEARCH. EN_H is high, so the first div2h runs into the second. One bgr feeds the vco's tail and the CML tails, as in
the top. The bank bits, EN_H, PRE and BYP come from 1.2 V
levels through sg13_lv inverters and their own lvlups. gmpump is left out, since its outputs are off in SEARCH, and
so are fllpump and vimon, whose load on VI the PRE runs carry. A 5 mA kick starts the tank, and the code steps
%(step_at)g ns later. The frequency is tracked from the rising zero crossings of v(TP) - v(TN), each point over
%(periods)d periods (some 1.9 ns) and moved on by two. The frequency before the step is the mean over the last
%(before)g ns before it, and the final one the mean over the run's last %(tail)g ns. In each, the two halves agree
within %(drift)g MHz, or the run fails. A settling time runs from the step to the middle of the first window from
which the frequency stays within the tolerance.

The other columns say what sets the time:
- The tail's time constant comes from when the error last leaves %(tail_high)g and %(tail_low)g MHz. The bank
  switch's nodes give about a nanosecond. An error that passes both levels inside one window reads "under
  %(shortest)g".
- VI's excursion is its largest departure from its level before the step, each point averaged over one window so
  that the tank's ripple drops out. VI is disturbed through the varactors and restored by PRE.
- The swing time is when the tank's peak-to-peak swing last leaves %(share)g %% of its final value.

A step is set by the swing where the swing settles no earlier than the frequency, by VI where VI moves %(vi_share)g
mV or more, and by the bank switch otherwise.

For PRE we run the lpf with PRE_H rising through its lvlup, and on VI the vco's varactors (the tank at rest),
fllpump's output (its IB from bgr) and vimon's input, both off. VC and VI start from each rail that the helper loop can leave them at,
and in two rows VI alone starts at a rail, as after a short helper run, its charge moving VC on C_I. With PRE low
while VREG rises at power-up, VC and VI float, and C_I and C2 carry them up with VREG. The two power-up rows ramp
VREG from 0 V over %(ramp)g us with VC and VI starting at 0 V. In the first PRE rises %(pre_at)g ns after VREG is
up, and in the last it is high from t = 0, as the logic's reset value holds it, and the times still run from that
instant. V_B is
lpf's divider node at the end of the run, %(pre_stop)g us after PRE. Each time runs from PRE's edge at the logic to
the last time the node leaves the band around V_B, and each time constant comes from when the node last leaves
%(tau_high)g and %(tau_low)g mV. V_B's excursion is the divider node's largest departure from its end value after
PRE's edge. It shows where the preset's current is limited. V_B pulled far toward the start means the divider's own
4 kohm, and V_B pulled little from VREG means the NMOS switch, whose source is then V_B. The last columns give VC's
and VI's offsets from V_B %(read_at)s after PRE's edge, the logic's PRESET and BIAS times today.
""" % {"step_at": STEP_AT_NS, "periods": TRACK_PERIODS, "before": BEFORE_NS, "tail": TAIL_NS,
       "drift": MOST_DRIFT_HZ / 1e6, "tail_high": TAIL_LEVELS_HZ[0] / 1e6, "tail_low": TAIL_LEVELS_HZ[1] / 1e6,
       "shortest": SHORTEST_TAU_NS,
       "share": AMPLITUDE_SHARE * 100, "vi_share": VI_SHARE_V * 1e3, "pre_stop": PRE_STOP_US,
       "ramp": POWER_UP_RAMP_US, "pre_at": PRE_AT_NS, "read_at": " and ".join("%g us" % t for t in READ_AT_US),
       "tau_high": TAU_LEVELS_V[0] * 1e3, "tau_low": TAU_LEVELS_V[1] * 1e3}

def reflow(text, width=116):
    """Paragraphs and bullet lists of text, each filled to width; a heading is kept as it is, and no line breaks
    between a number and its unit."""
    text = re.sub(r"(\d) (V|mV|ns|us|MHz|kohm|%)(?![A-Za-z])", "\\1\u00a0\\2", text)
    blocks = []
    for block in text.strip("\n").split("\n\n"):
        lines = [line.strip() for line in block.splitlines()]
        if lines[0].startswith("#"):
            blocks.append(block)
            continue
        lead, items = [], []
        for line in lines:
            if line.startswith("- "):
                items.append([line])
            elif items:
                items[-1].append(line)
            else:
                lead.append(line)
        filled = [textwrap.fill(" ".join(lead), width)] if lead else []
        filled += [textwrap.fill(" ".join(item), width, subsequent_indent="  ") for item in items]
        blocks.append("\n".join(filled))
    return ("\n\n".join(blocks) + "\n").replace("\u00a0", " ")


NOTE = reflow(NOTE)

STEP_HEAD = ("| step | bits switched | before (MHz) | final (MHz) | to 1 MHz (ns) | to 0.3 MHz (ns) | tail's tau (ns) "
             "| VI's excursion (mV) | swing (V pp) | swing (ns) | set by |")
PRE_HEAD = ("| VC and VI from | VC, VI at PRE (V) | V_B (V) | V_B's excursion (mV) | VC to 10 mV (ns) "
            "| VC to 2 mV (ns) | VI to 10 mV (ns) | VI to 2 mV (ns) | VC's tau (ns) | VI's tau (ns) | "
            + " | ".join("VC, VI off at %g us (mV)" % t for t in READ_AT_US) + " |")


def switched(start, end):
    return sum(a != b for a, b in zip(code_bits(start), code_bits(end)))


def ns(value, digits=1):
    return "%.*f" % (digits, value * 1e9)


def tau_text(tau):
    """A tail's time constant; one under SHORTEST_TAU_NS passed 3 to 0.3 MHz inside one window and is not resolved."""
    return "under %g" % SHORTEST_TAU_NS if tau < SHORTEST_TAU_NS * 1e-9 else ns(tau, 2)


def set_by(outcome):
    """What sets a step's 0.3 MHz time, by the rule of the record's note."""
    if outcome["swing_settle"] >= outcome[TOLERANCES_HZ[1]]:
        return "swing"
    if abs(outcome["vi_peak"]) >= VI_SHARE_V:
        return "VI"
    return "bank switch"


def render_section(corner_name, commit, changed, folder, cpu, steps, pres):
    lines = ["## %s" % corner_name, ""]
    where = "Run on commit %s, schematic netlists, in %s; the corner's decks took %.0f CPU s." % (
        commit, os.path.relpath(folder, sim.ROOT), cpu)
    if changed:
        where += " The run had uncommitted changes to %s." % ", ".join(changed)
    lines += [where, "", STEP_HEAD, "|---" * 11 + "|"]
    for s in steps:
        lines.append("| %d to %d | %d | %.2f | %.2f | %s | %s | %s | %+.2f | %.3f | %s | %s |" % (
            s["start"], s["end"], switched(s["start"], s["end"]), s["f_before"] / 1e6, s["f_final"] / 1e6,
            ns(s[TOLERANCES_HZ[0]]), ns(s[TOLERANCES_HZ[1]]), tau_text(s["tail_tau"]), s["vi_peak"] * 1e3,
            s["swing"], ns(s["swing_settle"]), set_by(s)))
    lines += ["", PRE_HEAD, "|---" * (10 + len(READ_AT_US)) + "|"]
    for p in pres:
        offsets = "".join(" %+.1f, %+.1f |" % (vc * 1e3, vi * 1e3) for vc, vi in p["offsets"])
        lines.append("| %s | %.3f, %.3f | %.4f | %+.0f | %s | %s | %s | %s | %s | %s |" % (
            p["label"], p["vc_start"], p["vi_start"], p["v_b"], p["vb_excursion"] * 1e3,
            ns(p[("vc", TOLERANCES_V[0])], 0), ns(p[("vc", TOLERANCES_V[1])], 0), ns(p[("vi", TOLERANCES_V[0])], 0),
            ns(p[("vi", TOLERANCES_V[1])], 0), ns(p[("vc", "tau")], 0), ns(p[("vi", "tau")], 0)) + offsets)
    return lines + [""]


def bench():
    corner = sim.Corner()
    commit, changed = record.git_commit(RECORD_FILES)
    steps, pres = run_all(corner)
    for s in steps:
        print("step %d to %d: %.3f to %.3f MHz, 1 MHz in %.1f ns, 0.3 MHz in %.1f ns" % (
            s["start"], s["end"], s["f_before"] / 1e6, s["f_final"] / 1e6, s[TOLERANCES_HZ[0]] * 1e9,
            s[TOLERANCES_HZ[1]] * 1e9), file=sys.stderr)
    for p in pres:
        print("PRE from %s: VC to 2 mV in %.0f ns, VI in %.0f ns" % (
            p["label"], p[("vc", TOLERANCES_V[1])] * 1e9, p[("vi", TOLERANCES_V[1])] * 1e9), file=sys.stderr)
    cpu = sim.cpu_seconds()
    record.write_section(DOC, corner.name, render_section(corner.name, commit, changed, corner.folder, cpu, steps,
                                                          pres), NOTE)
    slowest = max(steps, key=lambda s: s[TOLERANCES_HZ[1]])
    sim.report("step_settle_1mhz_ns", max(s[TOLERANCES_HZ[0]] for s in steps) * 1e9)
    sim.report("step_settle_0p3mhz_ns", slowest[TOLERANCES_HZ[1]] * 1e9)
    sim.report("pre_settle_2mv_ns", max(max(p[("vc", TOLERANCES_V[1])], p[("vi", TOLERANCES_V[1])])
                                        for p in pres) * 1e9)


if __name__ == "__main__":
    sim.main(bench)
