"""The top's deck pieces that several benches write: the oscillator and band decks with the tank's loads and their
runs, the preset deck on bgr and ldo, the tank's start and common mode, and the warm-start codes."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import cmlbias  # noqa: E402
import linear_loop  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

F_TARGET = 6.4e9
OVERRIDE_BAND = 3

VREG = 2.5
VP_QUIESCENT = 1.25
# Filter compliance, over which the helper-loop bench fits its band
VI_LOW = 0.5
VI_HIGH = 2.0
VIMON_LO = VREG - 1.9
VIMON_HI = VREG - 0.6
VIMON_TOLERANCE = 0.03
WINDOW_LOW = VIMON_LO + VIMON_TOLERANCE
WINDOW_HIGH = VIMON_HI - VIMON_TOLERANCE
BANDS = 8
SWEEP_POINTS = 4
DELTA_VI = 0.05
DELTA_VP = 0.1
STEP_PS = 3.0

# SCHEDULE
KICK_MA = 5.0
KICK_SETTLE_NS = 2.0
WINDOW_NS = 1.0
STEP_SETTLE_NS = 1.0
DWELL_NS = STEP_SETTLE_NS + WINDOW_NS
EDGE_NS = 0.1
RUN_ON_NS = 0.01

# OPERATING POINT
# On KLU with gmin at 1e-10 S the operating point of these decks reports a singular matrix at typ and ss, and with
# refbuf in the deck it failed on the Sparse solver at typ. A short deck at each corner picks the first of these
# settings whose operating point is clean; a deck that still fails is run again with the next. gmin at 1e-10 S
# (ngspice's default is 1e-12) cuts gmin stepping from some 1800 iterations to 560 and moved band 3 by 0.1 kHz at typ.
SOLVER_SETTINGS = ("klu gmin=1e-10", "sparse gmin=1e-10", "klu", "sparse")
OP_TROUBLE = ("operating point could not be simulated", "singular matrix")

# DEAD TANK
LEAST_SWING_V = 0.4
MOST_FALL = 0.02


def window_starts(count, settle=KICK_SETTLE_NS):
    """Start of each point's measurement window (ns), the first settle after the kick; a point's step comes at the
    end of the window before."""
    return [settle + k * DWELL_NS for k in range(count)]


def stop_ns(count, settle=KICK_SETTLE_NS):
    return window_starts(count, settle)[-1] + WINDOW_NS


def staircase(levels, settle=KICK_SETTLE_NS):
    """PWL text holding each level over its window, stepping with EDGE_NS edges at the end of the window before."""
    starts = window_starts(len(levels), settle)
    points = ["0 %.6g" % levels[0]]
    for k in range(1, len(levels)):
        step = starts[k - 1] + WINDOW_NS
        points.append("%.6gn %.6g" % (step, levels[k - 1]))
        points.append("%.6gn %.6g" % (step + EDGE_NS, levels[k]))
    return "PWL(%s)" % " ".join(points)


# BIAS
# One bgr feeds the vco's tail (IB0), div2q (IB1), the spinebufs (IB2, IB3) and the div2h (IB6), as the top wires it,
# so that each bias node carries its mirror output's own capacitance; the outputs whose blocks a deck leaves out go
# into their loads.
BANDGAP = cmlbias.bandgap("ibd", "ibsi", "ibsq", "ibh1", oscillator="ibt")


def tank_loads(corner):
    """SPICE lines: the top's stages on the tank nodes tp and tn, with what the tank sees through them, and their
    sources. The enable node enh (EN_H) is the caller's, and so is the bgr that feeds ibd, ibsi, ibsq and ibh1."""
    return "\n".join([
        "VSUP_LOAD vsupl 0 {vreg}".format(vreg=VREG),
        "RSUP_LOAD vsupl vregl 0.5",
        "VDD vdd 0 {vdd}".format(vdd=corner.vdd),

        # vcobuf and the samplers
        "XBUF vregl 0 tp tn sp sn vcobuf",
        "C_WSP sp 0 8f",
        "C_WSN sn 0 8f",
        "XSSPD vdd 0 sp sn cks0 cks1 vap van vbp vbn sspd",
        "CGAP vap 0 5f",
        "CGAN van 0 5f",
        "CGBP vbp 0 5f",
        "CGBN vbn 0 5f",
        "C_WVAP vap 0 2f",
        "C_WVAN van 0 2f",
        "C_WVBP vbp 0 2f",
        "C_WVBN vbn 0 2f",

        # lockdet's sampling banks
        # lockdet's front end is a copy of sspd's banks, its comparator gates about 5 fF on each held node, and
        # that is all of lockdet that SP/SN reach. An sspd in its place costs a fifth of lockdet's devices.
        "XLOCK vdd 0 sp sn cks0 cks1 hap han hbp hbn sspd",
        "CHAP hap 0 5f",
        "CHAN han 0 5f",
        "CHBP hbp 0 5f",
        "CHBN hbn 0 5f",

        # sampling clocks, bank A tracking
        # In every window one bank tracks and the other holds, so held levels stand in for refbuf and its REF.
        "VCKS0 cks0 0 {vdd}".format(vdd=corner.vdd),
        "VCKS1 cks1 0 0",

        # quadrature divider and spines
        "XDIV vregl 0 tp tn ip in qp qn tapp tapn ibd div2q",
        "C_WIP ip 0 6f",
        "C_WIN in 0 6f",
        "C_WQP qp 0 6f",
        "C_WQN qn 0 6f",
        "XSPINEI vregl 0 ip in ckip ckin ibsi spinebuf",
        "XSPINEQ vregl 0 qp qn ckqp ckqn ibsq spinebuf",
        "CSPIP ckip 0 150f",
        "CSPIN ckin 0 150f",
        "CSPQP ckqp 0 150f",
        "CSPQN ckqn 0 150f",

        # helper divider, off
        # The second div2h sits behind the first, which is off too, so its outputs carry only their wire.
        "C_WTAP tapp 0 5f",
        "C_WTAN tapn 0 5f",
        "XDIVH1 vregl 0 tapp tapn h1p h1n enh ibh1 div2h",
        "C_WH1P h1p 0 3f",
        "C_WH1N h1n 0 3f",
    ])


def bits(band):
    """VREG-level levels of B2_H, B1_H, B0_H for a band code."""
    return [VREG if (band >> k) & 1 else 0.0 for k in (2, 1, 0)]


def oscillator_deck(corner, band, points, settings, probe=False, settle=KICK_SETTLE_NS):
    """One transient on band: the (vi, vp) points in turn, each over its window; with probe, only its first steps."""
    b2, b1, b0 = bits(band)
    stop = stop_ns(len(points), settle)
    body = "\n".join([
        "VDDH vddh 0 {vddh}".format(vddh=corner.vddh),
        "VSUP_VCO vsup 0 {vreg}".format(vreg=VREG),
        "RSUP_VCO vsup vreg 0.5",
        BANDGAP,
        "VVI vi 0 " + staircase([vi for vi, _ in points], settle),
        "VVP vp 0 " + staircase([vp for _, vp in points], settle),
        "VB2 b2 0 {b}".format(b=b2),
        "VB1 b1 0 {b}".format(b=b1),
        "VB0 b0 0 {b}".format(b=b0),
        "VENH enh 0 0",
        "XVCO vreg 0 tp tn vp vi b2 b1 b0 enh ibt vco",
        tank_loads(corner),
        "IKICK tp tn pulse(0 {kick}m 0 10p 10p 50p 1)".format(kick=KICK_MA),
        ".options method=trap rshunt=1e12 abstol=1e-10 vntol=1e-5",
        ".options " + settings,
        ".tran {s}p {t}n 0 {s}p".format(s=STEP_PS, t=(10 * STEP_PS / 1e3 if probe else stop + RUN_ON_NS)),
    ])
    if probe:
        return sim.deck_text(corner, "vco band %d, operating point" % band, body, control="run")
    control = "\n".join([
        "run",
        "let vd = v(tp) - v(tn)",
        "let vs = v(sp) - v(sn)",
        "let ivco = -i(VSUP_VCO)",
        "wrdata tank.txt vd vs v(sp) ivco",
    ])
    title = "vco band %d, %d points from VI %.3f V, VP %.3f V" % (band, len(points), points[0][0], points[0][1])
    return sim.deck_text(corner, title, body, control=control)


def crossing_frequency(times, values, start, stop=float("inf")):
    """Frequency from the rising zero crossings between start and stop; fails with fewer than four.

    div2q loads the tank differently on alternate cycles, so the count of periods is made even."""
    found = [t for t in measure.rising_zeros(times, values) if start <= t <= stop]
    if len(found) < 4:
        raise sim.SimulationError("%d rising zero crossings after %.3g s: not oscillating" % (len(found), start))
    if len(found) % 2 == 0:
        found = found[:-1]
    return (len(found) - 1) / (found[-1] - found[0])


def window_values(times, values, start, stop):
    return [v for t, v in zip(times, values) if start <= t <= stop]


def read_deck(folder, corner, band, points, settle=KICK_SETTLE_NS):
    """Measure each window of one staircase deck; a list of dicts with f_hz, vpp, itail_ma, out_dc, out_vpp."""
    times, tank, out, sp, ivco = sim.read_columns(os.path.join(folder, "tank.txt"), 4)
    windows = [(start * 1e-9, (start + WINDOW_NS) * 1e-9) for start in window_starts(len(points), settle)]
    if times[-1] < windows[-1][1] * 0.999:
        raise sim.SimulationError("%s stopped at %.4g s" % (folder, times[-1]))
    measured = []
    for (start, stop), (vi, vp) in zip(windows, points):
        where = "%s, window at %.2f ns" % (folder, start * 1e9)
        try:
            vpp = measure.steady_swing(times, tank, start, stop, LEAST_SWING_V, MOST_FALL)
        except sim.SimulationError as error:
            raise sim.SimulationError("%s: %s" % (where, error))
        outs = window_values(times, out, start, stop)
        measured.append({
            "band": band, "vi": vi, "vp": vp,
            "f_hz": crossing_frequency(times, tank, start, stop),
            "vpp": vpp,
            "itail_ma": measure.average(times, ivco, start, stop) * 1e3,
            "out_dc": measure.average(times, sp, start, stop),
            "out_vpp": max(outs) - min(outs),
        })
    return measured


def op_trouble(folder):
    with open(os.path.join(folder, "ngspice.log"), errors="replace") as handle:
        log = handle.read().lower()
    return [text for text in OP_TROUBLE if text in log]


SETTINGS_ORDER = {}


def settings_order(corner):
    """SOLVER_SETTINGS with the first whose operating point is clean on band 3 at this corner put first."""
    if corner.name not in SETTINGS_ORDER:
        chosen = None
        for number, settings in enumerate(SOLVER_SETTINGS):
            folder = os.path.join(corner.folder, "op_%d" % number)
            try:
                sim.run_deck(folder, oscillator_deck(corner, 3, [(1.25, VP_QUIESCENT)], settings, probe=True))
            except sim.SimulationError as error:
                print("operating point with '%s' at %s: %s" % (settings, corner.name, str(error).splitlines()[0]),
                      file=sys.stderr)
                continue
            chosen = settings
            break
        if chosen is None:
            raise sim.SimulationError("no solver settings give a clean operating point at %s" % corner.name)
        SETTINGS_ORDER[corner.name] = (chosen,) + tuple(s for s in SOLVER_SETTINGS if s != chosen)
    return SETTINGS_ORDER[corner.name]


def run_oscillator(job):
    """Run one oscillator deck; while its operating point fails, run it again with the next solver settings."""
    folder, text, order = job
    for number, settings in enumerate(order):
        try:
            return sim.run_deck(folder, text.replace(".options " + order[0], ".options " + settings))
        except sim.SimulationError as error:
            trouble = op_trouble(folder)
            if not trouble or number + 1 == len(order):
                raise
            print("%s: %s with '%s', run again with '%s'" % (folder, trouble[0], settings, order[number + 1]),
                  file=sys.stderr)


def measure_decks(corner, decks, tag, settle=KICK_SETTLE_NS):
    """Run decks, each (band, [(vi, vp), ...]) as one staircase; return a list of dicts with band, vi, vp, f_hz,
    vpp, itail_ma, out_dc, out_vpp, deck by deck and point by point."""
    order = settings_order(corner)
    jobs = []
    for number, (band, steps) in enumerate(decks):
        folder = os.path.join(corner.folder, "%s_%02d_b%d" % (tag, number, band))
        jobs.append((folder, oscillator_deck(corner, band, steps, order[0], settle=settle), order))
    workers = max(1, min(int(os.environ.get("TALLY_WORKERS", "1")), len(jobs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(run_oscillator, jobs))
    measured = []
    for (folder, _, _), (band, steps) in zip(jobs, decks):
        measured += read_deck(folder, corner, band, steps, settle)
    return measured


def measure_runs(corner, points, tag, stepped=False, settle=KICK_SETTLE_NS):
    """Run (band, vi, vp) points; the same list as measure_decks, in the order of points.

    Each point starts its own deck from its operating point. With stepped, neighbouring points on one band share one
    staircase deck instead: cheaper, but a point measured 1 ns after a VI step misses some 5 % of the step's
    frequency change, which the varactor gates' 20 kohm bias networks bring in over some 10 ns."""
    decks = []
    for band, vi, vp in points:
        if stepped and decks and decks[-1][0] == band:
            decks[-1][1].append((vi, vp))
        else:
            decks.append((band, [(vi, vp)]))
    return measure_decks(corner, decks, tag, settle)


def interpolate_crossing(xs, ys, target):
    """x where the piecewise-linear y(x) first meets target; None outside the range."""
    for k in range(1, len(xs)):
        y0, y1 = ys[k - 1], ys[k]
        if (y0 - target) * (y1 - target) <= 0.0 and y1 != y0:
            return xs[k - 1] + (xs[k] - xs[k - 1]) * (target - y0) / (y1 - y0)
    return None


def nearest_crossing(xs, ys, target):
    """x where the piecewise-linear y(x) meets target, the end segment nearer the target extended if it lies outside."""
    inside = interpolate_crossing(xs, ys, target)
    if inside is not None:
        return inside
    lower_end = abs(target - ys[0]) < abs(target - ys[-1])
    x0, x1, y0, y1 = (xs[0], xs[1], ys[0], ys[1]) if lower_end else (xs[-2], xs[-1], ys[-2], ys[-1])
    if y1 == y0:
        raise sim.SimulationError("flat segment between x = %g and %g: no crossing of %g" % (x0, x1, target))
    return x0 + (x1 - x0) * (target - y0) / (y1 - y0)


def vi_for_frequency(corner, band, target_hz=6.4e9):
    """On one band at this corner (VP = 1.25 V, the bench's loads): the VI that gives target_hz, with K_I and K_P
    there and the tank's differential peak-to-peak amplitude.

    A staircase deck steps VI over the window (0.63 to 1.87 V, four points) and the crossing is interpolated. Two
    decks at that VI +-0.05 V give K_I and the crossing again; at the refined VI, a deck at VP = 1.15 V stepped to
    1.25 V and one at 1.35 V give K_P and the figures there (see the ki and kp decks above).
    Fails if the band does not reach target_hz in the window.
    Returns a dict: vi (V), ki_hz_per_v, kp_hz_per_v (Hz/V), amplitude_v (V pp differential), f_hz, itail_ma,
    out_dc_v and out_vpp_diff (vcobuf output), measured at vi 1 ns after a 0.1 V step of VP."""
    return gains_at(corner, band, target_hz, "k")


def sweep_grid():
    return [WINDOW_LOW + (WINDOW_HIGH - WINDOW_LOW) * k / (SWEEP_POINTS - 1) for k in range(SWEEP_POINTS)]


def gains_at(corner, band, target_hz, tag, ends=None):
    """The work of vi_for_frequency; ends, the band's two runs at the window's ends, spare the sweep those points."""
    grid = sweep_grid()
    inner = grid if ends is None else grid[1:-1]
    coarse = measure_runs(corner, [(band, vi, VP_QUIESCENT) for vi in inner], tag + "sweep", stepped=True)
    if ends is not None:
        low_end, high_end = sorted(ends, key=lambda m: m["vi"])
        coarse = [low_end] + coarse + [high_end]
    for m in coarse:
        print("band %d sweep: VI %.4f V, %.4f GHz" % (band, m["vi"], m["f_hz"] / 1e9), file=sys.stderr)
    guess = interpolate_crossing(grid, [m["f_hz"] for m in coarse], target_hz)
    if guess is None:
        raise sim.SimulationError("band %d does not reach %.4g GHz for VI in [%.2f, %.2f] V at %s"
                                  % (band, target_hz / 1e9, WINDOW_LOW, WINDOW_HIGH, corner.name))

    low, high = max(WINDOW_LOW, guess - DELTA_VI), min(WINDOW_HIGH, guess + DELTA_VI)
    below, above = measure_runs(corner, [(band, low, VP_QUIESCENT), (band, high, VP_QUIESCENT)], tag + "ki")
    ki = (above["f_hz"] - below["f_hz"]) / (high - low)
    vi = nearest_crossing([low, high], [below["f_hz"], above["f_hz"]], target_hz)
    if not WINDOW_LOW <= vi <= WINDOW_HIGH:
        raise sim.SimulationError("band %d reaches %.4g GHz only at VI %.4f V, outside [%.2f, %.2f] V at %s"
                                  % (band, target_hz / 1e9, vi, WINDOW_LOW, WINDOW_HIGH, corner.name))

    vp_low, centre, vp_high = measure_decks(corner, [(band, [(vi, VP_QUIESCENT - DELTA_VP), (vi, VP_QUIESCENT)]),
                                                     (band, [(vi, VP_QUIESCENT + DELTA_VP)])], tag + "kp")
    kp = (vp_high["f_hz"] - vp_low["f_hz"]) / (2 * DELTA_VP)
    print("band %d: %.3f MHz at VI %.4f V and %.3f MHz at %.4f V; %.3f MHz at the crossing, VI %.4f V"
          % (band, below["f_hz"] / 1e6, low, above["f_hz"] / 1e6, high, centre["f_hz"] / 1e6, vi), file=sys.stderr)
    return {
        "vi": vi,
        "ki_hz_per_v": ki,
        "kp_hz_per_v": kp,
        "amplitude_v": centre["vpp"],
        "f_hz": centre["f_hz"],
        "itail_ma": centre["itail_ma"],
        "out_dc_v": centre["out_dc"],
        "out_vpp_diff": centre["out_vpp"],
    }


def band_ranges(measured):
    """{band: (low_hz, high_hz)} from the runs at the two ends of VI."""
    ranges = {}
    for band in range(BANDS):
        freqs = [m["f_hz"] for m in measured if m["band"] == band]
        if len(freqs) != 2:
            raise sim.SimulationError("band %d has %d end runs, expected 2" % (band, len(freqs)))
        ranges[band] = (min(freqs), max(freqs))
    return ranges


# PRESET DECK
# The band decks' ideal supply, and the ldo on their bgr that takes its place in the preset deck.
REGULATED_SWAPS = (
    ("VSUP_VCO vsup 0 2.5", "VSUP_VCO vreg vreg_ldo 0"),
    ("RSUP_VCO vsup vreg 0.5", ""),
    ("VSUP_LOAD vsupl 0 2.5", "VSUP_LOAD vregl vreg_ldo 0"),
    ("RSUP_LOAD vsupl vregl 0.5", ""),
    (BANDGAP, "\n".join([BANDGAP, "Xldo vddh vdd 0 vbg vdd vreg_ldo pg ldo", "CPG pg 0 5f"])),
)


def regulated_deck(corner, band_code, vi, settings):
    """The band decks' oscillator deck at one VI, fed by bgr and ldo as in the top.

    The ldo on the band decks' bgr takes the place of the ideal VREG, VP is held at VREG/2 as the idle pump holds it
    before EN_SS, and the bank bits ride on VREG as lvlup drives them."""
    text = oscillator_deck(corner, band_code, [(vi, VP_QUIESCENT)], settings)
    for old, new in REGULATED_SWAPS:
        if old not in text:
            raise sim.SimulationError("preset deck: the band deck has no line '%s'" % old)
        text = text.replace(old, new)
    lines = []
    for line in text.splitlines():
        bit = re.match(r"^VB([012]) b([012]) 0 (\S+)$", line)
        if line.startswith("VVP vp 0 "):
            line = "EVP vp 0 vreg_ldo 0 0.5"
        elif bit:
            line = "EB%s b%s 0 vreg_ldo 0 %d" % (bit.group(1), bit.group(2), float(bit.group(3)) > 0)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "EVP vp" not in text or text.count("EB") != 3:
        raise sim.SimulationError("preset deck: VP or a bank bit of the band deck not found")
    return text.replace("wrdata tank.txt", "wrdata regulator.txt v(vreg_ldo) v(vp)\nwrdata tank.txt")


def regulated_preset(corner, band, band_code=OVERRIDE_BAND):
    """VI that gives 6.4 GHz in the top, from one preset deck at the band decks' crossing and their K_I; with the
    deck's frequency, VREG, VP, amplitude and tail current there."""
    folder = os.path.join(corner.folder, "preset")
    # With bgr and ldo in the deck KLU found a singular matrix at typ and ff, where the band decks take it first.
    settings = tuple(sorted(settings_order(corner), key=lambda chosen: not chosen.startswith("sparse")))
    run_oscillator((folder, regulated_deck(corner, band_code, band["vi"], settings[0]), settings))
    measured = read_deck(folder, corner, band_code, [(band["vi"], VP_QUIESCENT)])[0]
    times, vreg, vp = sim.read_columns(os.path.join(folder, "regulator.txt"), 2)
    start, stop = window_starts(1)[0] * 1e-9, (window_starts(1)[0] + WINDOW_NS) * 1e-9
    if band["ki_hz_per_v"] <= 0.0:
        raise sim.SimulationError("K_I of %.4g Hz/V: the preset cannot be corrected" % band["ki_hz_per_v"])
    return {
        "vi": band["vi"] + (F_TARGET - measured["f_hz"]) / band["ki_hz_per_v"],
        "f_hz": measured["f_hz"],
        "vreg": measure.average(times, vreg, start, stop),
        "vp": measure.average(times, vp, start, stop),
        "amplitude_v": measured["vpp"],
        "itail_ma": measured["itail_ma"],
    }


# TANK START
# The tank starts from an initial condition across it in place of a kick: TP - TN held at a through the operating
# point. That drives a current of a/R through the coil's windings, and from both the tank rings at
# sqrt(1 + (omega L / R)^2) times a, which a makes the preset deck's swing (at typ 1.092 V pp over the first ns
# against the preset deck's 1.086). The common mode is the tank's own at the operating point, VREG less half the
# pair's tail current through one winding, so that the held nodes draw no common-mode current from VREG.
COIL_L = 0.8e-9         # coil_pi's two windings
COIL_R = 2 * 1.52       # their metal loss


def tank_common_mode(vreg, itail):
    """TP and TN's common mode in DC: each winding carries half the pair's tail current from VREG."""
    return vreg - itail / 2 * COIL_R / 2


def tank_start(amplitude_pp):
    """TP - TN at t = 0 for a tank that rings at amplitude_pp (V pp differential) from its first cycle."""
    if amplitude_pp <= 0:
        raise sim.SimulationError("tank amplitude %g V pp: no start" % amplitude_pp)
    return amplitude_pp / 2 / math.hypot(1.0, 2 * math.pi * F_TARGET * COIL_L / COIL_R)


# WARM START AT t = 0
CTRL_ENABLE, CTRL_WARM, CTRL_OVERRIDE = 1, 1 << 1, 1 << 2
TRIM = linear_loop.TRIM


def warm_ctrl(band, trim):
    """CTRL in the warm-start state: override band, warm start, enable and the operating trim."""
    return linear_loop.field_for(trim) << 6 | band << 3 | CTRL_OVERRIDE | CTRL_WARM | CTRL_ENABLE


def warm_high(band, trim):
    """The logic's outputs that are high on entering WARM and from the operating point on: the bank and trim codes,
    and RG_RDATA reading CTRL.

    EN_SS, BYP and VIM_EN rise with the logic's first evaluation, 0.1 ns into the run, which the pump's turn-on
    leaves within half a degree and 14 kHz of tank (failure note 110). LD_RST is high from then to the next clock
    edge, the wrapper's clearing cycle of the lock detector's chain. With these outputs high at
    the operating point the whole deck's operating point failed at typ, ss or ff at each of the three VIs tried
    (failure notes 121 and 126). LO and HI reach the sequencer only at the end of a lock window, which no run
    reaches."""
    high = ["BANK%d" % bit for bit in range(3) if band >> bit & 1]
    high += ["TRIM%d" % bit for bit in range(2) if trim >> bit & 1]
    ctrl = warm_ctrl(band, trim)
    high += ["RG_RDATA%d" % bit for bit in range(8) if ctrl >> bit & 1]
    return high


# SWEEP RECORDS
# The lockdet and fllacq sweep records sum the oscillator decks' constants as vco and, in lockdet's, RECORD_LOOP as
# loop. The tank start's and the warm start's constants set none of their figures.
RECORD_LOOP = ("F_TARGET", "OVERRIDE_BAND", "REGULATED_SWAPS")
RECORD_LEFT_OUT = ("COIL_L", "COIL_R", "CTRL_ENABLE", "CTRL_OVERRIDE", "CTRL_WARM", "SETTINGS_ORDER", "TRIM")
