import collections
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import detector  # noqa: E402
import fits  # noqa: E402
import ldo_decks  # noqa: E402
import measure  # noqa: E402
import linear_loop  # noqa: E402
import pump_decks  # noqa: E402
import sim  # noqa: E402
import top  # noqa: E402

DELTA_VREG = 0.1
SCENARIOS = ("cold", "relock", "refloss", "refloss_search", "refloss_fll", "step")
MODELS = ["model_params.sv", "model_ldo.sv", "model_vco.sv", "model_pump.sv", "model_lpf.sv", "model_divider.sv",
          "model_pfd.sv", "model_lockdet.sv", "model_vimon.sv", "model_refdet.sv", "tally_plant.sv",
          "tally_scenarios.sv"]
FIGURE = re.compile(r"^([a-z_]+) = (" + sim.NUMBER + r")$")

# SUPPLY RIPPLE
RIPPLE_PEAK_V = 0.025   # 50 mV pp on the 3.3 V input
RIPPLE_TONES = ((1e6, "g1m"), (10e6, "g10m"), (50e6, "g50m"))

# REFDET DECK
REFDET_CYCLES = 6
REFDET_SPAN = 60e-9


# PUMPS, VIMON, PFD
def fllpump_values(results):
    up = sim.need(results, "fl_up", "in the fllpump deck") - sim.need(results, "fl_zero", "in the fllpump deck")
    down = sim.need(results, "fl_dn", "in the fllpump deck") + sim.need(results, "fl_zero", "in the fllpump deck")
    if up <= 0 or down <= 0:
        raise sim.SimulationError("fllpump: UP %g A, DN %g A, wrong sign" % (up, down))
    return {"fll_i_up": up, "fll_i_dn": down}


def vimon_values(results):
    """Each threshold as the mean of its rising and falling ramps."""
    value = lambda name: sim.need(results, name, "in the vimon deck")
    low = (value("lo_up") + value("lo_down")) / 2
    high = (value("hi_up") + value("hi_down")) / 2
    if not 0 < low < high < pump_decks.VREG:
        raise sim.SimulationError("vimon: thresholds %g and %g V out of order" % (low, high))
    return {"vimon_lo": low, "vimon_hi": high}


# The pump bench's PFD deck, stopped 2 ns after the second REF edge: that edge's reset pulse is the one at 16 ns of
# the pump bench's 17 ns deck to 0.01 fs at typ and ss. The pulse is read from halfway between the two edges, since
# the first one rises 1.2 ns after its edge at ss and -40 C.
PFD_TRAN = (".tran 2p 17n", ".tran 2p 8n")
PFD_FROM = 3.5e-9


def pfd_deck(corner):
    text = pump_decks.pfd_deck(corner, 200e-12, corner.vdd)
    if text.count(PFD_TRAN[0]) != 1:
        raise sim.SimulationError("pump's pfd deck has no line '%s'" % PFD_TRAN[0])
    return text.replace(PFD_TRAN[0], PFD_TRAN[1])


def pfd_values(folder, vdd):
    times, _, down = sim.read_columns(os.path.join(folder, "pfd.txt"), 2)
    return {"pfd_t_reset": pump_decks.last_pulse(times, down, vdd / 2, PFD_FROM)}


# REGULATOR
def ldo_values(dc, start):
    vreg = sim.need(dc, "vreg_1", "in the ldo dc deck")
    delay = sim.need(start, "pg_rise", "in the ldo start deck")
    if not 2.0 < vreg < 3.0 or delay <= 0:
        raise sim.SimulationError("ldo: VREG %g V, PG after %g s" % (vreg, delay))
    return {"ldo_vreg": vreg, "ldo_pg_delay": delay}


def ripple_values(results):
    """VREG's peak ripple (V) at each tone of RIPPLE_TONES from the ldo's PSRR deck (VREG over VDDH, dB)."""
    ripple = {}
    for frequency, name in RIPPLE_TONES:
        gain = sim.need(results, name, "in the ldo PSRR deck")
        if gain > 0:
            raise sim.SimulationError("ldo: ripple gain %g dB at %g Hz, above unity" % (gain, frequency))
        ripple[frequency] = RIPPLE_PEAK_V * 10 ** (gain / 20)
    return ripple


# REFDET
def refdet_deck(corner):
    """refbuf, both samplers and refdet, as in the lockdet bench's loss decks without their disturbance: REF stopped
    low after REFDET_CYCLES rising edges, SP and SN at DC."""
    last = detector.REF_EDGE + (REFDET_CYCLES - 1) * detector.T_REF
    body = detector.body(corner, 0.0, (), REFDET_CYCLES, carrier_on=False, refdet=True, saved=detector.LOSS_SAVED)
    body, operating_point = detector.cold_start(body)
    control = "\n".join([
        operating_point,
        "tran 1p %g 0 %g" % (last + REFDET_SPAN, detector.LOSS_STEP),
        "meas tran lost_before find v(lost) at=%g" % last,
        "meas tran lost_rise when v(lost)=%g rise=1 td=%g" % (corner.vdd / 2, last),
        "print lost_before lost_rise",
    ])
    return sim.deck_text(corner, "model fit: refdet delay", body, control=control), last


def refdet_values(results, last_edge, vdd):
    before = sim.need(results, "lost_before", "in the refdet deck")
    if before > vdd / 2:
        raise sim.SimulationError("refdet: REF_LOST high (%g V) with the reference running" % before)
    delay = sim.need(results, "lost_rise", "in the refdet deck") - last_edge
    if delay <= 0:
        raise sim.SimulationError("refdet: REF_LOST %g s after the last edge" % delay)
    return {"refdet_delay": delay}


# OSCILLATOR
# The model's own oscillator decks are vco's deck with a shorter schedule. A kick of KICK_A starts the tank near its
# full swing, so that the first window opens after 1 to 1.5 ns where vco's own schedule waits 2 ns. vco's deck holds
# the sampling clocks, so no sampling edge falls inside a deck. The edge bands' ends need
# a few MHz, so their windows open 1 ns after the kick. The lock band's gains come from differences of 4 to 15 MHz,
# so its windows open after 1.5 ns, when the kick's drift has fallen under 0.3 MHz, and run 1.2 ns.
Schedule = collections.namedtuple("Schedule", "settle window step_settle")
EDGE_SCHEDULE = Schedule(1.0, 0.75, 0.5)
LOCK_SCHEDULE = Schedule(1.5, 1.2, 0.8)
KICK_A = 6e-3
STEP_NS = 0.1
DELTA_VP = top.DELTA_VP
EDGE_BANDS = (0, top.BANDS - 1)
KICK_LINE = "IKICK tp tn "

# The band tables hold the window's ends and a point END_SPAN inside each, so that their end segments give K_I at
# vimon's worst-case thresholds. Each point is a deck of its own: a 0.1 V step of VI is some 5 % short 0.5 ns
# after it, where two decks from their own operating points share the kick's drift.
END_SPAN = 0.1
TABLE_VI = (top.WINDOW_LOW, top.WINDOW_LOW + END_SPAN, top.WINDOW_HIGH - END_SPAN, top.WINDOW_HIGH)


def window_starts(count, schedule):
    """Start of each window (ns): the first after the kick, each further one after a step at the end of the one
    before."""
    return [schedule.settle + k * (schedule.window + STEP_NS + schedule.step_settle) for k in range(count)]


def steps(levels, schedule):
    """PWL text holding each level over its window and stepping at the end of the window before."""
    starts = window_starts(len(levels), schedule)
    points = ["0 %.6g" % levels[0]]
    for k in range(1, len(levels)):
        edge = starts[k - 1] + schedule.window
        points.append("%.6gn %.6g" % (edge, levels[k - 1]))
        points.append("%.6gn %.6g" % (edge + STEP_NS, levels[k]))
    return "PWL(%s)" % " ".join(points)


def short_deck(corner, band, points, settings, schedule, vreg=top.VREG):
    """vco's oscillator deck on band through (vi, vp) points, the first from its operating point and each further one
    stepped in, on schedule; vreg feeds the vco and its VREG-level loads."""
    text = top.oscillator_deck(corner, band, points[:1], settings)
    stop = window_starts(len(points), schedule)[-1] + schedule.window
    text = fits.replace_line(text, "VVI vi 0 ", "VVI vi 0 " + steps([vi for vi, _ in points], schedule))
    text = fits.replace_line(text, "VVP vp 0 ", "VVP vp 0 " + steps([vp for _, vp in points], schedule))
    text = fits.replace_line(text, KICK_LINE, "IKICK tp tn pulse(0 %g 0 10p 10p 50p 1)" % KICK_A)
    text = fits.replace_line(text, ".tran ", ".tran %gp %gn 0 %gp" % (top.STEP_PS, stop + top.RUN_ON_NS,
                                                                      top.STEP_PS))
    text = fits.replace_line(text, "VSUP_VCO vsup 0 ", "VSUP_VCO vsup 0 %g" % vreg)
    return fits.replace_line(text, "VSUP_LOAD vsupl 0 ", "VSUP_LOAD vsupl 0 %g" % vreg)


def short_frequencies(folder, count, schedule):
    """The tank's frequency in each window of a short deck; fails on a dead or dying tank."""
    times, tank, _, _, _ = sim.read_columns(os.path.join(folder, "tank.txt"), 4)
    found = []
    for start in window_starts(count, schedule):
        window = (start * 1e-9, (start + schedule.window) * 1e-9)
        if times[-1] < window[1] * 0.999:
            raise sim.SimulationError("%s stopped at %.4g s" % (folder, times[-1]))
        try:
            measure.steady_swing(times, tank, window[0], window[1], top.LEAST_SWING_V, top.MOST_FALL)
            found.append(top.crossing_frequency(times, tank, window[0], window[1]))
        except sim.SimulationError as error:
            raise sim.SimulationError("%s, window at %.2f ns: %s" % (folder, start, error))
    return found


def run_short(corner, jobs, order, schedule):
    """Run (name, band, points, vreg) short decks on schedule, TALLY_WORKERS at a time; the frequencies of each."""
    runs = [(os.path.join(corner.folder, name), short_deck(corner, band, points, order[0], schedule, vreg), order)
            for name, band, points, vreg in jobs]
    workers = max(1, min(int(os.environ.get("TALLY_WORKERS", "1")), len(runs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(top.run_oscillator, runs))
    return [short_frequencies(folder, len(points), schedule) for (folder, _, _), (_, _, points, _) in zip(runs, jobs)]


def band_tables(ends, lock_band, extra):
    """osc_points_B, osc_vi_B_K and osc_f_B_K for every band from its runs over the window (the same number on
    every band), with the lock band's extra (vi, f) points merged in rising VI."""
    values = {}
    counts = set()
    for band in range(top.BANDS):
        points = sorted((m["vi"], m["f_hz"]) for m in ends if m["band"] == band)
        counts.add(len(points))
        if len(points) < 2 or len(counts) != 1:
            raise sim.SimulationError("band %d has %d window runs, the others %s" % (band, len(points),
                                                                                   sorted(counts)))
        if band == lock_band:
            points = sorted(points + list(extra))
        for k in range(1, len(points)):
            if points[k][0] <= points[k - 1][0]:
                raise sim.SimulationError("band %d: VI points %g and %g not rising" % (band, points[k - 1][0],
                                                                                       points[k][0]))
        values["osc_points_%d" % band] = len(points)
        for k, (vi, frequency) in enumerate(points):
            if frequency <= 0:
                raise sim.SimulationError("band %d: %g Hz at VI %g V" % (band, frequency, vi))
            values["osc_vi_%d_%d" % (band, k)] = vi
            values["osc_f_%d_%d" % (band, k)] = frequency
    return values


def bank_ends(edges):
    """Every band's (vi, f) at the edge bands' VI points, from those bands' runs, {band: [(vi, f), ...]}.

    The bits switch binary-weighted capacitance onto the tank, so 1/f^2 moves in equal steps from band to band at
    a given VI."""
    for band in EDGE_BANDS:
        if len(edges.get(band, ())) < 2:
            raise sim.SimulationError("bank: band %d has fewer than two window runs" % band)
    first, last = (sorted(edges[band]) for band in EDGE_BANDS)
    if len(first) != len(last):
        raise sim.SimulationError("bank: bands %d and %d have %d and %d runs" % (EDGE_BANDS[0], EDGE_BANDS[1],
                                                                              len(first), len(last)))
    for (vi, f_first), (vi_last, f_last) in zip(first, last):
        if vi != vi_last:
            raise sim.SimulationError("bank: bands %d and %d measured at VI %g and %g V"
                                      % (EDGE_BANDS[0], EDGE_BANDS[1], vi, vi_last))
        if not 0 < f_last < f_first:
            raise sim.SimulationError("bank: band %d at %g Hz not below band %d at %g Hz (VI %g V)"
                                      % (EDGE_BANDS[1], f_last, EDGE_BANDS[0], f_first, vi))
    ends = []
    for band in range(top.BANDS):
        share = (band - EDGE_BANDS[0]) / (EDGE_BANDS[1] - EDGE_BANDS[0])
        for (vi, f_first), (_, f_last) in zip(first, last):
            inverse = f_first ** -2 + share * (f_last ** -2 - f_first ** -2)
            ends.append({"band": band, "vi": vi, "f_hz": inverse ** -0.5})
    return ends


def lock_crossing(points, target=6.4e9):
    """VI of target and K_I from the lock band's (vi, f) points: the pair that brackets target, else the end pair
    nearer to it, extended."""
    points = sorted(points)
    if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise sim.SimulationError("lock band: VI points %s not two or more rising" % [vi for vi, _ in points])
    pairs = list(zip(points, points[1:]))
    inside = [(a, b) for a, b in pairs if (a[1] - target) * (b[1] - target) <= 0]
    if inside:
        a, b = inside[0]
    else:
        a, b = pairs[0] if abs(points[0][1] - target) < abs(points[-1][1] - target) else pairs[-1]
    k_i = (b[1] - a[1]) / (b[0] - a[0])
    if k_i <= 0:
        raise sim.SimulationError("K_I %g Hz/V: fllpump's UP would push the frequency away" % k_i)
    vi = a[0] + (target - a[1]) / k_i
    if not top.WINDOW_LOW <= vi <= top.WINDOW_HIGH:
        raise sim.SimulationError("lock band reaches %.4g GHz only at VI %.4f V, outside [%.2f, %.2f] V"
                                  % (target / 1e9, vi, top.WINDOW_LOW, top.WINDOW_HIGH))
    return vi, k_i


def lock_k_p(low, high):
    """K_P from the lock band's two VP decks, each (vi, f at VP0, f after the VP step).

    The deck at the lower VI steps VP up by DELTA_VP and the one at the higher VI steps it down, so that K_P is the
    mean of both sides of VP0."""
    (vi_a, f_a, stepped_a), (vi_b, f_b, stepped_b) = low, high
    if not vi_b > vi_a:
        raise sim.SimulationError("lock band: VI %g V not above %g V" % (vi_b, vi_a))
    k_p = ((stepped_a - f_a) + (f_b - stepped_b)) / (2 * DELTA_VP)
    if k_p <= 0:
        raise sim.SimulationError("K_P %g Hz/V: a higher VP lowers the frequency" % k_p)
    return k_p


def slope_at(points, vi):
    """df/dVI of the piecewise-linear f(VI) through (vi, f) points at vi: the segment that holds it, else the end
    segment nearer to it. Fails on fewer than two points, VI not rising, or a slope that is not positive."""
    points = sorted(points)
    if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise sim.SimulationError("VI points %s not two or more rising" % [x for x, _ in points])
    pairs = list(zip(points, points[1:]))
    inside = [(a, b) for a, b in pairs if a[0] <= vi <= b[0]]
    a, b = inside[0] if inside else (pairs[0] if vi < points[0][0] else pairs[-1])
    slope = (b[1] - a[1]) / (b[0] - a[0])
    if slope <= 0:
        raise sim.SimulationError("K_I %g Hz/V between VI %g and %g V is not positive" % (slope, a[0], b[0]))
    return slope


def oscillator_values(corner, band):
    """The plant's oscillator parameters but K_I, with band as the lock band, and the lock band's crossing of
    6.4 GHz as {vi, ki_hz_per_v, points}."""
    order = top.settings_order(corner)
    spent = sim.cpu_seconds()

    # EDGE BANDS
    jobs = [("edge_b%d_%d" % (edge, k), edge, [(vi, top.VP_QUIESCENT)], top.VREG)
            for edge in EDGE_BANDS for k, vi in enumerate(TABLE_VI)]
    edges = {}
    for (_, edge, points, _), found in zip(jobs, run_short(corner, jobs, order, EDGE_SCHEDULE)):
        edges.setdefault(edge, []).append((points[0][0], found[0]))
    ends = bank_ends(edges)
    ranges = top.band_ranges([m for m in ends if m["vi"] in (top.WINDOW_LOW, top.WINDOW_HIGH)])
    for b in range(top.BANDS):
        print("band %d: %.4f to %.4f GHz%s" % (b, ranges[b][0] / 1e9, ranges[b][1] / 1e9,
                                              ", measured" if b in EDGE_BANDS else ""), file=sys.stderr)
    if not ranges[band][0] <= 6.4e9 <= ranges[band][1]:
        raise sim.SimulationError("band %d, the loop's, does not hold 6.4 GHz at %s" % (band, corner.name))

    # LOCK BAND
    table = sorted((m["vi"], m["f_hz"]) for m in ends if m["band"] == band)
    guess = top.interpolate_crossing([vi for vi, _ in table], [f for _, f in table], 6.4e9)
    if guess is None:
        raise sim.SimulationError("band %d: its table %s does not cross 6.4 GHz" % (band, table))
    low, high = max(top.WINDOW_LOW, guess - top.DELTA_VI), min(top.WINDOW_HIGH, guess + top.DELTA_VI)
    middle = (low + high) / 2
    below, above, raised = run_short(corner, [
        ("lock_low_b%d" % band, band, [(low, top.VP_QUIESCENT), (low, top.VP_QUIESCENT + DELTA_VP)], top.VREG),
        ("lock_high_b%d" % band, band, [(high, top.VP_QUIESCENT), (high, top.VP_QUIESCENT - DELTA_VP)], top.VREG),
        ("lock_vreg_b%d" % band, band, [(middle, top.VP_QUIESCENT)], top.VREG + DELTA_VREG)], order, LOCK_SCHEDULE)
    points = [(low, below[0]), (high, above[0])]
    vi, _ = lock_crossing(points)

    # The band's C-V steps bend f(VI), so the line through the table's inner points can miss the crossing by
    # 50 mV (ff): one more deck on the far side then brackets it.
    if not low <= vi <= high:
        extra = min(top.WINDOW_HIGH, vi + top.DELTA_VI) if vi > high else max(top.WINDOW_LOW, vi - top.DELTA_VI)
        points.append((extra, run_short(corner, [("lock_more_b%d" % band, band, [(extra, top.VP_QUIESCENT)],
                                                  top.VREG)], order, LOCK_SCHEDULE)[0][0]))
        print("band %d: 6.4 GHz outside %.4f to %.4f V, one more deck at %.4f V" % (band, low, high, extra),
              file=sys.stderr)
    vi, k_i = lock_crossing(points)
    print("band %d: %s; 6.4 GHz at VI %.4f V, guessed %.4f V"
          % (band, ", ".join("%.3f MHz at %.4f V" % (f / 1e6, v) for v, f in sorted(points)), vi, guess),
          file=sys.stderr)
    print("oscillator decks: %.0f s CPU" % (sim.cpu_seconds() - spent), file=sys.stderr)

    values = band_tables(ends, band, points)
    values.update({
        "osc_vp0": top.VP_QUIESCENT,
        "osc_vreg0": top.VREG,
        "osc_k_p": lock_k_p((low, below[0], below[1]), (high, above[0], above[1])),
        "osc_k_vreg": (raised[0] - (below[0] + above[0]) / 2) / DELTA_VREG,
        "osc_vi_lock": vi,
        "osc_band_lock": band,
    })
    return values, {"vi": vi, "ki_hz_per_v": k_i, "points": points}


# PARAMETER FILE
def read_params(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 2:
                raise sim.SimulationError("%s line %d is not a name-value pair" % (path, number))
            if fields[0] in values:
                raise sim.SimulationError("%s gives %s twice" % (path, fields[0]))
            values[fields[0]] = float(fields[1])
    return values


# OPERATING POINTS OF THE LINEAR LOOP
LIMITS = os.path.join(sim.ROOT, "signoff", "tally-lock.limits.toml")
BANDWIDTH_ROW = "bandwidth"


def row_limits(path, name, unit):
    """(min, max) of the specification row name in a limits file, times unit; fails on a missing row or bound."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise sim.SimulationError("limits file %s: %s" % (path, error))
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1 or "min" not in found[0] or "max" not in found[0]:
        raise sim.SimulationError("%s has no row %s with a min and a max" % (path, name))
    return float(found[0]["min"]) * unit, float(found[0]["max"]) * unit


# The project's own rows that keep a tenth of margin to the bandwidth and phase margin rows.
CONFIG = os.path.join(sim.ROOT, "signoff", "tally-lock.toml")
MARGIN_ROWS = (("bw_margin_lo", "min"), ("bw_margin_hi", "max"), ("pm_margin", "min"))
GAIN_SPAN = (0.5, 1.6)


def row_bound(path, name, key):
    """The bound key (min or max) of the row name in a configuration; fails on a missing row or bound."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise sim.SimulationError("configuration %s: %s" % (path, error))
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1 or key not in found[0]:
        raise sim.SimulationError("%s has no row %s with a %s" % (path, name, key))
    return float(found[0][key])


def band_points(params, band):
    """Band's (vi, f) table from the plant's parameters, in rising VI."""
    def need(name):
        if name not in params:
            raise sim.SimulationError("parameter %s missing" % name)
        return float(params[name])

    count = int(need("osc_points_%d" % band))
    points = [(need("osc_vi_%d_%d" % (band, k)), need("osc_f_%d_%d" % (band, k))) for k in range(count)]
    if count < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise sim.SimulationError("band %d: VI points %s not two or more rising" % (band, [x for x, _ in points]))
    return points


def search_bands(params, target=6.4e9):
    """Bands whose table holds target between its ends, the window's: those the search, FLL and CENTRE can leave
    the loop on."""
    bands = []
    for band in range(top.BANDS):
        points = band_points(params, band)
        if min(points[0][1], points[-1][1]) <= target <= max(points[0][1], points[-1][1]):
            bands.append(band)
    if not bands:
        raise sim.SimulationError("no band holds %.4g GHz" % (target / 1e9))
    return bands


def loop_cases(params, bands):
    """(label, K_I) of each point the linear loop is closed at: the lock band at the preset VI (osc_k_i), then
    every band of bands at both ends of its table, from the slope of the end segment."""
    if "osc_k_i" not in params or "osc_band_lock" not in params:
        raise sim.SimulationError("parameters osc_k_i and osc_band_lock needed")
    cases = [("band %d at the preset VI" % int(params["osc_band_lock"]), float(params["osc_k_i"]))]
    for band in bands:
        points = band_points(params, band)
        for end in (points[:2], points[-2:]):
            cases.append(("band %d, VI %.2f to %.2f V" % (band, end[0][0], end[1][0]), slope_at(end, end[0][0])))
    return cases


def worst_cases(closed, low, high):
    """Of (label, figures) pairs, the one whose bandwidth lies nearest a bound of [low, high] or beyond it, as a
    ratio, and the one with the least phase margin."""
    if not closed or not 0 < low < high:
        raise sim.SimulationError("worst case of %d loops within %g to %g Hz" % (len(closed), low, high))
    for label, figures in closed:
        if not all(math.isfinite(figures.get(name, float("nan"))) for name in ("bw_hz", "pm_deg")) \
                or figures["bw_hz"] <= 0:
            raise sim.SimulationError("linear loop, %s: no bandwidth or phase margin" % label)
    margin = lambda item: min(item[1]["bw_hz"] / low, high / item[1]["bw_hz"])
    return min(closed, key=margin), min(closed, key=lambda item: item[1]["pm_deg"])


# SCENARIOS
def logic_sources(makefile):
    """The logic's sources in their order, from LOGIC_RTL in rtl/logic.mk."""
    with open(makefile) as handle:
        text = handle.read().replace("\\\n", " ")
    match = re.search(r"^LOGIC_RTL\s*=\s*(.+)$", text, re.M)
    if not match or not match.group(1).split():
        raise sim.SimulationError("%s has no LOGIC_RTL list" % makefile)
    return match.group(1).split()


def scenario_figures(text):
    """The `name = value` lines of one scenario's log, which must end with its failure count."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "failures" not in figures:
        raise sim.SimulationError("scenario log has no failure count")
    return figures


def compile_scenarios(folder):
    image = os.path.join(folder, "scenarios.vvp")
    sources = [os.path.join(sim.ROOT, path) for path in logic_sources(os.path.join(sim.ROOT, "rtl", "logic.mk"))]
    sources += [os.path.join(sim.ROOT, "model", "sv", name) for name in MODELS]
    log = os.path.join(folder, "iverilog.log")
    with open(log, "w") as out:
        if subprocess.call(["iverilog", "-g2012", "-Wall", "-I", os.path.join(sim.ROOT, "tb"), "-o", image] + sources, stdout=out,
                           stderr=subprocess.STDOUT) != 0:
            raise sim.SimulationError("iverilog failed, see %s" % log)
    return image


def run_scenario(folder, image, params, name, scenario, plusargs=()):
    """One vvp run of the scenarios, logged as scenario_NAME.log; its figures."""
    log = os.path.join(folder, "scenario_%s.log" % name)
    with open(log, "w") as out:
        code = subprocess.call(["vvp", "-n", image, "+params=" + params, "+trim=%d" % linear_loop.TRIM,
                                "+trim_field=%d" % linear_loop.field_for(linear_loop.TRIM),
                                "+scenario=" + scenario] + list(plusargs), cwd=folder,
                               stdout=out, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    sys.stderr.write("".join("%s: %s\n" % (name, line) for line in text.splitlines()
                             if line.startswith("FAIL") or " = " in line))
    if code != 0:
        raise sim.SimulationError("scenario %s stopped (exit %d), see %s" % (name, code, log))
    return scenario_figures(text)


def run_scenarios(folder, params, placements=()):
    """The named scenarios, then a cold start at each (skew, placement, shift_hz) of placements, TALLY_WORKERS vvp
    runs at a time; the figures of each scenario by name and of each placement in order."""
    image = compile_scenarios(folder)
    jobs = [(scenario, scenario, ()) for scenario in SCENARIOS]
    jobs += [(placement_name(skew, placement), "placement",
              ("+band_shift_hz=%.6e" % shift, "+band_skew=%g" % skew)) for skew, placement, shift in placements]
    workers = max(1, min(int(os.environ.get("TALLY_WORKERS", "1")), len(jobs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(lambda job: run_scenario(folder, image, params, *job), jobs))
    return dict(zip(SCENARIOS, done)), done[len(SCENARIOS):]


# LOCK TIME OVER BAND PLACEMENTS
# A process can put 6.4 GHz anywhere in the band grid. The cold start runs with 6.4 GHz moved through it on the
# fitted bands (skew 0) and on the same bands bent as the logic bench bends them (skew 1 and 2). Straight bands and
# skew 1 reach at least 0.6 of a step either side of their mid-window frequency at the oscillator rows' least span,
# so the band the search picks always reaches 6.4 GHz and each fifth of a step out to half a step serves. At skew 2
# the band's mid-window frequency lies near its bottom, CENTRE must step the code over part of the step, and the
# lock time jumps there: that shape runs at each tenth over one band step, as in the logic bench.
FIFTHS = (-0.5, -0.4, -0.2, 0.0, 0.2, 0.4, 0.5)
TENTHS = (-0.5, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4)
PLACEMENTS = ((0.0, FIFTHS), (1.0, FIFTHS), (2.0, TENTHS))


def placement_name(skew, placement):
    return "placement_k%g_%+.1f" % (skew, placement)


def table_frequency(points, vi):
    """f at vi of a band's (vi, f) table, held at its ends as the plant holds it."""
    if vi <= points[0][0]:
        return points[0][1]
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if vi <= v1:
            return f0 + (f1 - f0) * (vi - v0) / (v1 - v0)
    return points[-1][1]


def band_step(params):
    """The band step at 6.4 GHz: half the distance between the lock band's neighbours at its lock VI, or the one
    neighbour's distance at the grid's end."""
    for name in ("osc_band_lock", "osc_vi_lock"):
        if name not in params:
            raise sim.SimulationError("parameter %s missing" % name)
    band, vi = int(params["osc_band_lock"]), float(params["osc_vi_lock"])
    if not 0 <= band < top.BANDS:
        raise sim.SimulationError("lock band %d outside the grid" % band)
    f = lambda b: table_frequency(band_points(params, b), vi)
    neighbours = [b for b in (band - 1, band + 1) if 0 <= b < top.BANDS]
    step = sum(abs(f(b) - f(band)) for b in neighbours) / len(neighbours)
    if not step > 0:
        raise sim.SimulationError("band step at the lock VI is %g Hz" % step)
    return step


def placements(step):
    """(skew, placement, shift_hz) of every cold start: 6.4 GHz placement band steps higher in the grid is every
    band moved down by as much."""
    return [(skew, placement, 0.0 - placement * step) for skew, grid in PLACEMENTS for placement in grid]


def placement_result(figures, skew, shift_hz):
    """(lock time in us or None, CENTRE steps, the most the tank was off 6.4 GHz with LOCK high in MHz or None) of
    one placed cold start, whose log must echo the placement it ran. A run with a failed check, or without a lock
    time, gives None."""
    for name in ("band_shift_hz", "band_skew", "centre_steps"):
        if name not in figures:
            raise sim.SimulationError("placed cold start printed no %s" % name)
    if abs(figures["band_shift_hz"] - shift_hz) > 1e-5 * max(abs(shift_hz), 1e6) \
            or abs(figures["band_skew"] - skew) > 1e-6:
        raise sim.SimulationError("placed cold start ran at %g Hz, skew %g, not %g Hz, skew %g"
                                  % (figures["band_shift_hz"], figures["band_skew"], shift_hz, skew))
    locked = figures["failures"] == 0 and "lock_time_us" in figures
    if locked and "lock_off_mhz" not in figures:
        raise sim.SimulationError("placed cold start locked but printed no lock_off_mhz")
    return (figures["lock_time_us"] if locked else None), int(figures["centre_steps"]), figures.get("lock_off_mhz")


def lock_figures(results):
    """The lock-time figures of (skew, placement, lock_us or None, centre_steps, off_mhz or None) rows: lock_time_us
    is the longest lock time and is left out when a placement did not lock, which then names the worst placement
    itself; the design placement (skew 0 at 0) gives lock_time_design_us, and lock_off_mhz is the largest offset
    with LOCK high."""
    if not results:
        raise sim.SimulationError("no placed cold start")
    design = [row for row in results if row[0] == 0.0 and row[1] == 0.0]
    if len(design) != 1:
        raise sim.SimulationError("%d placed cold starts at the design placement, not one" % len(design))
    failed = [row for row in results if row[2] is None]
    worst = failed[0] if failed else max(results, key=lambda row: row[2])
    figures = {"lock_worst_skew": worst[0], "lock_worst_placement": worst[1],
               "lock_centre_placements": sum(1 for row in results if row[3] > 0),
               "lock_placements_failed": len(failed)}
    if design[0][2] is not None:
        figures["lock_time_design_us"] = design[0][2]
    offsets = [row[4] for row in results if row[4] is not None]
    if offsets:
        figures["lock_off_mhz"] = max(offsets)
    if not failed:
        figures["lock_time_us"] = worst[2]
    return figures


def bench():
    corner = sim.Corner()
    folder = corner.folder
    band = top.OVERRIDE_BAND

    # OSCILLATOR DECKS AND THE PRESET DECK
    values, lock = oscillator_values(corner, band)
    # The preset deck and the loop fits sit at the loop bench's band decks' crossing, as the loop bench places them;
    # the model's own lock decks give K_I there.
    spent = sim.cpu_seconds()
    crossing = top.vi_for_frequency(corner, band, top.F_TARGET)
    print("band decks of the loop bench: 6.4 GHz at VI %.4f V on band %d, the lock decks' crossing %.4f V"
          % (crossing["vi"], band, lock["vi"]), file=sys.stderr)
    preset = top.regulated_preset(corner, crossing)
    values["osc_k_i"] = slope_at(lock["points"], preset["vi"])
    print("preset deck on bgr and ldo: %.3f MHz at VI %.4f V, VREG %.4f V, VP %.4f V, %.4f V pp; preset VI %.4f V, "
          "K_I there %.2f MHz/V (%.0f s CPU)" % (preset["f_hz"] / 1e6, crossing["vi"], preset["vreg"], preset["vp"],
                                                 preset["amplitude_v"], preset["vi"], values["osc_k_i"] / 1e6,
                                                 sim.cpu_seconds() - spent), file=sys.stderr)
    values.update(fits.loop_fits(corner, band, preset))

    # OTHER BLOCK DECKS
    spent = sim.cpu_seconds()
    refdet_text, last_edge = refdet_deck(corner)
    names = ["fllpump", "vimon", "pfd", "ldodc", "ldostart", "ldopsrr", "refdet"]
    texts = [pump_decks.fllpump_deck(corner), pump_decks.vimon_deck(corner), pfd_deck(corner), ldo_decks.dc_deck(corner),
             ldo_decks.start_deck(corner), ldo_decks.psrr_deck(corner), refdet_text]
    results = dict(zip(names, sim.run_decks([(os.path.join(folder, "fit_" + name), text)
                                              for name, text in zip(names, texts)])))
    print("other block decks: %.0f s CPU" % (sim.cpu_seconds() - spent), file=sys.stderr)
    values.update(fllpump_values(results["fllpump"]))
    values.update(vimon_values(results["vimon"]))
    values.update(pfd_values(os.path.join(folder, "fit_pfd"), corner.vdd))
    values.update(ldo_values(results["ldodc"], results["ldostart"]))
    values.update(refdet_values(results["refdet"], last_edge, corner.vdd))

    params = os.path.join(folder, "plant.params")
    fits.write_params(params, values)
    for name in sorted(values):
        print("param %s %.6g" % (name, values[name]), file=sys.stderr)

    # LINEAR LOOP
    # The sampled loop, with the sampler's memory and the pump's settling, closed on the loop's band at its preset VI
    # and on every band the search can leave it on, at both ends of the window; bw_mhz and pm_deg are the worst of
    # them, bw_lo_mhz and bw_hi_mhz their ends, fc_mhz and fz_mhz those of the loop's band at its preset.
    fitted = read_params(params)
    symbols = linear_loop.gains(fitted)
    gain = symbols["A_s"] * symbols["G_P"] * symbols["R_P"] * symbols["K_P"]
    print("loop gain at trim %d: A_s %.4f V/rad, G_P R_P %.4f, K_P %.2f MHz/V, K_I %.2f MHz/V on band %d at its preset, "
          "A_s G_P R_P K_P %.3f MHz/rad; memory %.4f, tau_P %.3f ns, tau_I %.3f ns"
          % (linear_loop.TRIM, symbols["A_s"], symbols["G_P"] * symbols["R_P"], symbols["K_P"] / 1e6,
             symbols["K_I"] / 1e6, int(fitted["osc_band_lock"]), gain / 1e6, symbols["m"], symbols["tau_P"] * 1e9,
             symbols["tau_I"] * 1e9), file=sys.stderr)
    closed = []
    for label, k_i in loop_cases(fitted, search_bands(fitted)):
        linear = linear_loop.figures(dict(symbols, K_I=k_i))
        print("linear loop, %s: K_I %.2f MHz/V, bw %.3f MHz, pm %.2f deg, fc %.3f MHz, fz %.3f MHz"
              % (label, k_i / 1e6, linear["bw_hz"] / 1e6, linear["pm_deg"], linear["fc_hz"] / 1e6,
                 linear["fz_hz"] / 1e6), file=sys.stderr)
        closed.append((label, linear))
    widest, least = worst_cases(closed, *row_limits(LIMITS, BANDWIDTH_ROW, 1e6))
    print("worst bandwidth: %s; least phase margin: %s" % (widest[0], least[0]), file=sys.stderr)
    sim.report("bw_mhz", widest[1]["bw_hz"] / 1e6)
    sim.report("bw_lo_mhz", min(point["bw_hz"] for _, point in closed) / 1e6)
    sim.report("bw_hi_mhz", max(point["bw_hz"] for _, point in closed) / 1e6)
    sim.report("pm_deg", least[1]["pm_deg"])
    sim.report("fc_mhz", closed[0][1]["fc_hz"] / 1e6)
    sim.report("fz_mhz", closed[0][1]["fz_hz"] / 1e6)
    sim.report("a_s_v_per_rad", symbols["A_s"])
    sim.report("gp_rp", symbols["G_P"] * symbols["R_P"])
    sim.report("k_p_mhz_per_v", symbols["K_P"] / 1e6)
    sim.report("k_i_mhz_per_v", symbols["K_I"] / 1e6)
    sim.report("loop_gain_mhz_per_rad", gain / 1e6)
    sim.report("memory_share", symbols["m"])
    sim.report("pump_tau_p_ns", symbols["tau_P"] * 1e9)
    sim.report("pump_tau_i_ns", symbols["tau_I"] * 1e9)

    # The factor on G_P and G_I together over which every point keeps the margin rows at this corner.
    low, high, margin = (row_bound(CONFIG, name, key) for name, key in MARGIN_ROWS)
    window = linear_loop.scale_window(symbols, [k_i for _, k_i in loop_cases(fitted, search_bands(fitted))],
                                      (low * 1e6, high * 1e6), margin, span=GAIN_SPAN)
    if window is None:
        print("no factor on G_P and G_I from x%g to x%g keeps every point within %g to %g MHz and %g deg"
              % (GAIN_SPAN + (low, high, margin)), file=sys.stderr)
    else:
        ends = ["" if abs(end - grid) > 1e-9 else " (the grid's end)" for end, grid in zip(window, GAIN_SPAN)]
        print("every point keeps %g to %g MHz and %g deg for G_P and G_I x%.3f%s to x%.3f%s, A_s G_P R_P K_P %.3f to "
              "%.3f MHz/rad" % (low, high, margin, window[0], ends[0], window[1], ends[1], gain * window[0] / 1e6,
                                gain * window[1] / 1e6), file=sys.stderr)
        sim.report("gain_scale_lo", window[0])
        sim.report("gain_scale_hi", window[1])

    # SUPPLY-INDUCED JITTER ESTIMATE
    worst = 0.0
    for frequency, vreg_peak in sorted(ripple_values(results["ldopsrr"]).items()):
        pushing = linear_loop.supply_pushing(frequency, fitted)
        jitter = linear_loop.supply_jitter_pp(frequency, vreg_peak, pushing, symbols) * 1e12
        print("ripple %.0f MHz: VREG %.2f mV peak, pushing %.2f MHz/V, %.3f ps pp (estimate)"
              % (frequency / 1e6, vreg_peak * 1e3, abs(pushing) / 1e6, jitter), file=sys.stderr)
        sim.report("sij_est_%dm_pp_ps" % round(frequency / 1e6), jitter)
        worst = max(worst, jitter)
    sim.report("sij_est_pp_ps", worst)

    # SCENARIOS
    spent = sim.cpu_seconds()
    step = band_step(fitted)
    runs = placements(step)
    print("band step at 6.4 GHz %.2f MHz; %d placed cold starts" % (step / 1e6, len(runs)), file=sys.stderr)
    figures, placed = run_scenarios(folder, params, runs)
    print("scenarios: %.0f s CPU" % (sim.cpu_seconds() - spent), file=sys.stderr)
    for scenario in SCENARIOS:
        sim.report("%s_failures" % scenario, figures[scenario]["failures"])

    # LOCK TIME
    # lock_time_us is the worst placement's, and is left out when a placement did not lock, so that the row fails.
    results = []
    for (skew, placement, shift), run in zip(runs, placed):
        lock_us, centre, off_mhz = placement_result(run, skew, shift)
        results.append((skew, placement, lock_us, centre, off_mhz))
        print("placement %+.1f band steps (bands %+.2f MHz), skew %g: %s, CENTRE steps %d"
              % (placement, shift / 1e6, skew, "did not lock" if lock_us is None else
                 "LOCK at %.3f us, the tank at most %.3f MHz off with LOCK high" % (lock_us, off_mhz), centre),
              file=sys.stderr)
    lock = lock_figures(results)
    for name in ("lock_time_design_us", "lock_worst_skew", "lock_worst_placement", "lock_centre_placements",
                 "lock_placements_failed", "lock_off_mhz", "lock_time_us"):
        if name in lock:
            sim.report(name, lock[name])
    if "lock_time_us" not in lock:
        print("%d of %d placements did not lock: lock_time_us not printed" % (lock["lock_placements_failed"],
                                                                            len(results)), file=sys.stderr)
    for name in ("step_peak_deg", "step_settle_us"):
        if name in figures["step"]:
            sim.report(name, figures["step"][name])
    sim.report("assert_failures", sum(figures[s]["failures"] for s in SCENARIOS))
    print("model bench CPU time %.1f s" % sim.cpu_seconds(), file=sys.stderr)


if __name__ == "__main__":
    sim.main(bench)
