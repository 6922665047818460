import collections
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import ldo  # noqa: E402
import measure  # noqa: E402
import lockdet  # noqa: E402
import linear_loop  # noqa: E402
import pump  # noqa: E402
import sim  # noqa: E402
import vco  # noqa: E402

TRIMS = linear_loop.TRIMS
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
REFDET_SPAN = 40e-9

# LOCK DETECTOR SCANS
# The comparator is read 4 ns after each sampling edge, just before the next one, where its output has settled.
CMP_READ_DELAY = 4e-9


# FILTER
def lpf_deck(corner):
    """C_I, C2 and R_Z from the currents of AC sources on VC and VI at 100 kHz, V_B from the operating point, and the
    preset switch from the DC current it adds at VC 0.1 V above V_B."""
    body = pump.SUPPLIES.format(vreg=pump.VREG, vdd=corner.vdd, vddh=corner.vddh) + """
VBYP byp 0 0
VPRE pre 0 0
VVC vc 0 dc 1.25 ac 1
VVI vi 0 dc 1.25 ac 0
X1 vreg 0 ip ii vp vi vc byp pre lpf
CVAR vp vreg 0.3p
"""
    control = """
op
let lpf_vb = v(ip)
print lpf_vb
ac lin 1 1e5 1e5
let lpf_yc_re = real(-i(vvc))
let lpf_yc_im = imag(-i(vvc))
print lpf_yc_re lpf_yc_im
alter @vvc[acmag] = 0
alter @vvi[acmag] = 1
ac lin 1 1e5 1e5
let lpf_yi_re = real(-i(vvi))
let lpf_yi_im = imag(-i(vvi))
print lpf_yi_re lpf_yi_im
alter vvc dc = 1.35
alter vvi dc = 1.35
op
let lpf_ioff = -i(vvc)
print lpf_ioff
alter vpre dc = {vreg}
op
let lpf_ion = -i(vvc)
print lpf_ion
""".format(vreg=pump.VREG)
    return sim.deck_text(corner, "model fit: lpf capacitors, R_Z, V_B and preset", body, control=control)


def lpf_values(results, frequency=1e5):
    """lpf_c_i, lpf_c_2, lpf_r_z, lpf_v_b and lpf_r_pre from the lpf deck's results."""
    value = lambda name: sim.need(results, name, "in the lpf deck")
    omega = 2 * math.pi * frequency
    c_i = value("lpf_yc_im") / omega
    c_2 = value("lpf_yi_im") / omega
    conductance = [value("lpf_yc_re"), value("lpf_yi_re")]
    if c_i <= 0 or c_2 <= 0:
        raise sim.SimulationError("lpf: C_I %g F and C2 %g F must both be positive" % (c_i, c_2))
    if min(conductance) <= 0:
        raise sim.SimulationError("lpf: R_Z conductance %g and %g S must be positive" % tuple(conductance))
    if abs(conductance[0] - conductance[1]) > 0.05 * max(conductance):
        raise sim.SimulationError("lpf: R_Z reads %g S from VC and %g S from VI" % tuple(conductance))
    v_b = value("lpf_vb")
    if not 0 < v_b < pump.VREG:
        raise sim.SimulationError("lpf: V_B %g V outside the supply" % v_b)
    preset = value("lpf_ion") - value("lpf_ioff")
    if preset <= 0:
        raise sim.SimulationError("lpf: the preset switch draws %g A from VC above V_B" % preset)
    return {"lpf_c_i": c_i, "lpf_c_2": c_2, "lpf_r_z": 2 / sum(conductance), "lpf_v_b": v_b,
            "lpf_r_pre": (1.35 - v_b) / preset}


def proportional_values(results):
    """lpf_r_p and lpf_c_p from the pump bench's lpf deck: R_P at 100 kHz and the -3 dB pole with 0.3 pF of varactor
    on VP, so that C_P holds the varactor too."""
    r_p = sim.need(results, "lpf_r", "in the lpf impedance deck")
    pole = sim.need(results, "lpf_pole", "in the lpf impedance deck")
    if r_p <= 0 or pole <= 0:
        raise sim.SimulationError("lpf: R_P %g ohm, pole %g Hz" % (r_p, pole))
    return {"lpf_r_p": r_p, "lpf_c_p": 1 / (2 * math.pi * r_p * pole)}


# PUMPS, VIMON, PFD
def pump_values(results):
    """G_P and G_I of each trim code, bank A, outputs at 1.25 V."""
    values = {}
    for code in range(TRIMS):
        for port, name in (("ip", "pump_g_p"), ("ii", "pump_g_i")):
            gain = sim.need(results, "t%d_%s_g" % (code, port), "in the gmpump deck")
            if gain <= 0:
                raise sim.SimulationError("gmpump trim %d: %s gain %g A/V, wrong sign" % (code, port, gain))
            values["%s_%d" % (name, code)] = gain
    return values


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
    if not 0 < low < high < pump.VREG:
        raise sim.SimulationError("vimon: thresholds %g and %g V out of order" % (low, high))
    return {"vimon_lo": low, "vimon_hi": high}


# The pump bench's PFD deck, stopped after the second REF edge: that edge's reset pulse is the one at 16 ns of the
# pump bench's 17 ns deck to 0.01 fs at typ and ss.
PFD_TRAN = (".tran 2p 17n", ".tran 2p 7n")
PFD_FROM = 2e-9


def pfd_deck(corner):
    text = pump.pfd_deck(corner, 200e-12, corner.vdd)
    if text.count(PFD_TRAN[0]) != 1:
        raise sim.SimulationError("pump's pfd deck has no line '%s'" % PFD_TRAN[0])
    return text.replace(PFD_TRAN[0], PFD_TRAN[1])


def pfd_values(folder, vdd):
    times, _, down = sim.read_columns(os.path.join(folder, "pfd.txt"), 2)
    return {"pfd_t_reset": pump.last_pulse(times, down, vdd / 2, PFD_FROM)}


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
    last = lockdet.REF_EDGE + (REFDET_CYCLES - 1) * lockdet.T_REF
    body = lockdet.body(corner, 0.0, (), REFDET_CYCLES, carrier_on=False, refdet=True, saved=lockdet.LOSS_SAVED)
    control = "\n".join([
        "optran 0 0 0 1n 300n 0",
        "tran 1p %g 0 %g" % (last + REFDET_SPAN, lockdet.LOSS_STEP),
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


# LOCK DETECTOR AND SAMPLER
SSPD_BANKS = (("cks0", "vap", "van"), ("cks1", "vbp", "vbn"))
REPLICA_BANKS = (("cks0", "x3.ha_p", "x3.ha_n"), ("cks1", "x3.hb_p", "x3.hb_n"))


def comparator_offset(pairs):
    """V_OS from (held sample, CMP high) pairs: midway between the highest sample with CMP low and the lowest with
    CMP high, both taken on the side where CMP is high. Fails when the two sets overlap or one is empty."""
    high = [v for v, on in pairs if on]
    low = [v for v, on in pairs if not on]
    if not high or not low:
        raise sim.SimulationError("lockdet: CMP never %s over the scan" % ("rose" if not high else "fell"))
    if min(high) > max(low):
        return (min(high) + max(low)) / 2
    if max(high) < min(low):
        return (max(high) + min(low)) / 2
    raise sim.SimulationError("lockdet: CMP high and low over overlapping samples")


def replica_pairs(times, waves, vdd, start):
    """(edge, held replica sample, CMP high) after each sampling edge from start on, each bank read while it holds."""
    sampler = lockdet.Sampler(times)
    pairs = []
    for clock, plus, minus in REPLICA_BANKS:
        for edge, sample in lockdet.held(times, waves, clock, plus, minus, vdd, start):
            when = edge + CMP_READ_DELAY
            if when < times[-1]:
                pairs.append((edge, sample, sampler.at(waves["cmp"], when) > vdd / 2))
    return pairs


def bank_fit(times, waves, vdd, start, offset, banks):
    """The mean of both banks' fits a sin(psi) + b cos(psi) + c of the held sample, psi = 2 pi offset t."""
    fits = [lockdet.fit_bank(lockdet.held(times, waves, clock, plus, minus, vdd, start), offset)
            for clock, plus, minus in banks]
    return [(x + y) / 2 for x, y in zip(*fits)]


def zero_slope(fit, name):
    """Slope (V/rad) of a fitted held sample at its zero."""
    a, b, c = fit
    radius = math.hypot(a, b)
    if radius < 0.02:
        raise sim.SimulationError("%s: held amplitude %.3f V, the banks do not sample" % (name, radius))
    if radius <= abs(c):
        raise sim.SimulationError("%s: offset %g V beyond the amplitude %g V" % (name, c, radius))
    return radius * math.cos(math.asin(-c / radius))


# One scan of the carrier's phase: from SCAN_PHASE at SCAN_RATE, so that the edges fitted, from SCAN_FIT_FROM on,
# cover -3.5 to +0.8 rad of the phase grid of lockdet's two scans. On that grid the sample rises through V_OS at
# -2.9 (ff), -0.4 (typ) and +0.2 rad (ss), and passes its zero within 0.9 rad of that, so the span holds both at
# every corner with a step to spare at either end. In a scan at pi/12 an edge, fits from the second cycle on were
# within 0.5 % of those from the fourth at typ.
SCAN_RATE = lockdet.F_REF / 20
SCAN_PHASE = -4.28
SCAN_CYCLES = 17
SCAN_FIT_FROM = 2


def scan_deck(corner):
    stop = lockdet.REF_EDGE + SCAN_CYCLES * lockdet.T_REF
    body = lockdet.body(corner, SCAN_PHASE, lockdet.ramp(SCAN_RATE), SCAN_CYCLES + 1)
    return lockdet.deck(corner, "scan", body, stop)


def select_rising(pairs, a, b, offset):
    """(sample, CMP) of the (edge, sample, CMP) triples at which a sin(psi) + b cos(psi), psi = 2 pi offset t,
    rises with t.

    The comparator trips some 30 mV higher on a rising sample than on a falling one at typ, and FLAG counts CMP's
    rising edges, so V_OS is taken where the sample rises."""
    rising = []
    for edge, sample, high in pairs:
        psi = 2 * math.pi * offset * edge
        if offset * (a * math.cos(psi) - b * math.sin(psi)) > 0:
            rising.append((sample, high))
    return rising


def sampler_values(corner):
    """A_s of sspd, the replica's A_s and V_OS, from the scan deck that has run."""
    times, waves = lockdet.waves(corner, "scan")
    start = lockdet.REF_EDGE + SCAN_FIT_FROM * lockdet.T_REF - 0.1e-9
    slope = zero_slope(bank_fit(times, waves, corner.vdd, start, SCAN_RATE, SSPD_BANKS), "sspd")
    fit = bank_fit(times, waves, corner.vdd, start, SCAN_RATE, REPLICA_BANKS)
    replica = zero_slope(fit, "lockdet replica")
    offset = comparator_offset(select_rising(replica_pairs(times, waves, corner.vdd, start), fit[0], fit[1],
                                             SCAN_RATE))
    print("scan: sspd A_s %.4f V/rad, replica A_s %.4f V/rad, V_OS %.4f V rising" % (slope, replica, offset),
          file=sys.stderr)
    if not 0 < offset < replica:
        raise sim.SimulationError("lockdet: V_OS %g V outside (0, A_s %g V)" % (offset, replica))
    return {"sampler_a_s": slope, "lockdet_a_s": replica, "lockdet_v_os": offset}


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
DELTA_VP = vco.DELTA_VP
EDGE_BANDS = (0, vco.BANDS - 1)
KICK_LINE = "IKICK tp tn "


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


def replace_line(text, prefix, line):
    """text with its one line that starts with prefix replaced by line."""
    lines = text.split("\n")
    found = [k for k, old in enumerate(lines) if old.startswith(prefix)]
    if len(found) != 1:
        raise sim.SimulationError("vco deck has %d lines starting '%s', expected 1" % (len(found), prefix))
    lines[found[0]] = line
    return "\n".join(lines)


def short_deck(corner, band, points, settings, schedule, vreg=vco.VREG):
    """vco's oscillator deck on band through (vi, vp) points, the first from its operating point and each further one
    stepped in, on schedule; vreg feeds the vco and its VREG-level loads."""
    text = vco.oscillator_deck(corner, band, points[:1], settings)
    stop = window_starts(len(points), schedule)[-1] + schedule.window
    text = replace_line(text, "VVI vi 0 ", "VVI vi 0 " + steps([vi for vi, _ in points], schedule))
    text = replace_line(text, "VVP vp 0 ", "VVP vp 0 " + steps([vp for _, vp in points], schedule))
    text = replace_line(text, KICK_LINE, "IKICK tp tn pulse(0 %g 0 10p 10p 50p 1)" % KICK_A)
    text = replace_line(text, ".tran ", ".tran %gp %gn 0 %gp" % (vco.STEP_PS, stop + vco.RUN_ON_NS, vco.STEP_PS))
    text = replace_line(text, "VSUP_VCO vsup 0 ", "VSUP_VCO vsup 0 %g" % vreg)
    return replace_line(text, "VSUP_LOAD vsupl 0 ", "VSUP_LOAD vsupl 0 %g" % vreg)


def short_frequencies(folder, count, schedule):
    """The tank's frequency in each window of a short deck; fails on a dead or dying tank."""
    times, tank, _, _, _ = sim.read_columns(os.path.join(folder, "tank.txt"), 4)
    found = []
    for start in window_starts(count, schedule):
        window = (start * 1e-9, (start + schedule.window) * 1e-9)
        if times[-1] < window[1] * 0.999:
            raise sim.SimulationError("%s stopped at %.4g s" % (folder, times[-1]))
        try:
            measure.steady_swing(times, tank, window[0], window[1], vco.LEAST_SWING_V, vco.MOST_FALL)
            found.append(vco.crossing_frequency(times, tank, window[0], window[1]))
        except sim.SimulationError as error:
            raise sim.SimulationError("%s, window at %.2f ns: %s" % (folder, start, error))
    return found


def run_short(corner, jobs, order, schedule):
    """Run (name, band, points, vreg) short decks on schedule, TALLY_WORKERS at a time; the frequencies of each."""
    runs = [(os.path.join(corner.folder, name), short_deck(corner, band, points, order[0], schedule, vreg), order)
            for name, band, points, vreg in jobs]
    workers = max(1, min(int(os.environ.get("TALLY_WORKERS", "1")), len(runs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(vco.run_oscillator, runs))
    return [short_frequencies(folder, len(points), schedule) for (folder, _, _), (_, _, points, _) in zip(runs, jobs)]


def band_tables(ends, lock_band, extra):
    """osc_points_B, osc_vi_B_K and osc_f_B_K for every band from its runs at the window's ends, with the lock band's
    extra (vi, f) points merged in rising VI."""
    values = {}
    for band in range(vco.BANDS):
        points = sorted((m["vi"], m["f_hz"]) for m in ends if m["band"] == band)
        if len(points) != 2:
            raise sim.SimulationError("band %d has %d end runs, expected 2" % (band, len(points)))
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
    """Every band's (vi, f) at both ends of the window from the two edge bands' ends, {band: [(vi, f), (vi, f)]}.

    The bits switch binary-weighted capacitance onto the tank, so 1/f^2 moves in equal steps from band to band at
    a given VI."""
    for band in EDGE_BANDS:
        if len(edges.get(band, ())) != 2:
            raise sim.SimulationError("bank: band %d has no two end runs" % band)
    first, last = (sorted(edges[band]) for band in EDGE_BANDS)
    for (vi, f_first), (vi_last, f_last) in zip(first, last):
        if vi != vi_last:
            raise sim.SimulationError("bank: bands %d and %d measured at VI %g and %g V"
                                      % (EDGE_BANDS[0], EDGE_BANDS[1], vi, vi_last))
        if not 0 < f_last < f_first:
            raise sim.SimulationError("bank: band %d at %g Hz not below band %d at %g Hz (VI %g V)"
                                      % (EDGE_BANDS[1], f_last, EDGE_BANDS[0], f_first, vi))
    ends = []
    for band in range(vco.BANDS):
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
    if not vco.WINDOW_LOW <= vi <= vco.WINDOW_HIGH:
        raise sim.SimulationError("lock band reaches %.4g GHz only at VI %.4f V, outside [%.2f, %.2f] V"
                                  % (target / 1e9, vi, vco.WINDOW_LOW, vco.WINDOW_HIGH))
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


def oscillator_values(corner):
    order = vco.settings_order(corner)
    window = [(vco.WINDOW_LOW, vco.VP_QUIESCENT), (vco.WINDOW_HIGH, vco.VP_QUIESCENT)]
    spent = sim.cpu_seconds()

    # EDGE BANDS
    found = run_short(corner, [("edge_b%d" % band, band, window, vco.VREG) for band in EDGE_BANDS], order,
                      EDGE_SCHEDULE)
    ends = bank_ends({band: [(vi, f) for (vi, _), f in zip(window, frequencies)]
                      for band, frequencies in zip(EDGE_BANDS, found)})
    ranges = vco.band_ranges(ends)
    holding = [b for b in range(vco.BANDS) if ranges[b][0] <= 6.4e9 <= ranges[b][1]]
    if not holding:
        raise sim.SimulationError("no band holds 6.4 GHz at %s" % corner.name)
    band = min(holding, key=lambda b: abs((ranges[b][0] + ranges[b][1]) / 2.0 - 6.4e9))
    for b in range(vco.BANDS):
        print("band %d: %.4f to %.4f GHz%s" % (b, ranges[b][0] / 1e9, ranges[b][1] / 1e9,
                                              ", measured" if b in EDGE_BANDS else ""), file=sys.stderr)

    # LOCK BAND
    low_f, high_f = ranges[band]
    guess = vco.WINDOW_LOW + (vco.WINDOW_HIGH - vco.WINDOW_LOW) * (6.4e9 - low_f) / (high_f - low_f)
    low, high = max(vco.WINDOW_LOW, guess - vco.DELTA_VI), min(vco.WINDOW_HIGH, guess + vco.DELTA_VI)
    middle = (low + high) / 2
    below, above, raised = run_short(corner, [
        ("lock_low_b%d" % band, band, [(low, vco.VP_QUIESCENT), (low, vco.VP_QUIESCENT + DELTA_VP)], vco.VREG),
        ("lock_high_b%d" % band, band, [(high, vco.VP_QUIESCENT), (high, vco.VP_QUIESCENT - DELTA_VP)], vco.VREG),
        ("lock_vreg_b%d" % band, band, [(middle, vco.VP_QUIESCENT)], vco.VREG + DELTA_VREG)], order, LOCK_SCHEDULE)
    points = [(low, below[0]), (high, above[0])]
    vi, _ = lock_crossing(points)

    # The band's C-V step bends f(VI), so the straight line through its ends can miss the crossing by 50 mV (ff):
    # one more deck on the far side then brackets it.
    if not low <= vi <= high:
        extra = min(vco.WINDOW_HIGH, vi + vco.DELTA_VI) if vi > high else max(vco.WINDOW_LOW, vi - vco.DELTA_VI)
        points.append((extra, run_short(corner, [("lock_more_b%d" % band, band, [(extra, vco.VP_QUIESCENT)],
                                                  vco.VREG)], order, LOCK_SCHEDULE)[0][0]))
        print("band %d: 6.4 GHz outside %.4f to %.4f V, one more deck at %.4f V" % (band, low, high, extra),
              file=sys.stderr)
    vi, k_i = lock_crossing(points)
    print("band %d: %s; 6.4 GHz at VI %.4f V, guessed %.4f V"
          % (band, ", ".join("%.3f MHz at %.4f V" % (f / 1e6, v) for v, f in sorted(points)), vi, guess),
          file=sys.stderr)
    print("oscillator decks: %.0f s CPU" % (sim.cpu_seconds() - spent), file=sys.stderr)

    values = band_tables(ends, band, points)
    values.update({
        "osc_vp0": vco.VP_QUIESCENT,
        "osc_vreg0": vco.VREG,
        "osc_k_i": k_i,
        "osc_k_p": lock_k_p((low, below[0], below[1]), (high, above[0], above[1])),
        "osc_k_vreg": (raised[0] - (below[0] + above[0]) / 2) / DELTA_VREG,
        "osc_vi_lock": vi,
        "osc_band_lock": band,
    })
    return values


# PARAMETER FILE
def write_params(path, values):
    with open(path, "w") as handle:
        for name in sorted(values):
            if not math.isfinite(values[name]):
                raise sim.SimulationError("parameter %s is not finite" % name)
            handle.write("%s %.9g\n" % (name, values[name]))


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


def run_scenarios(folder, params):
    image = os.path.join(folder, "scenarios.vvp")
    sources = [os.path.join(sim.ROOT, path) for path in logic_sources(os.path.join(sim.ROOT, "rtl", "logic.mk"))]
    sources += [os.path.join(sim.ROOT, "model", "sv", name) for name in MODELS]
    log = os.path.join(folder, "iverilog.log")
    with open(log, "w") as out:
        if subprocess.call(["iverilog", "-g2012", "-Wall", "-I", os.path.join(sim.ROOT, "tb"), "-o", image] + sources, stdout=out,
                           stderr=subprocess.STDOUT) != 0:
            raise sim.SimulationError("iverilog failed, see %s" % log)
    figures = {}
    for scenario in SCENARIOS:
        log = os.path.join(folder, "scenario_%s.log" % scenario)
        with open(log, "w") as out:
            code = subprocess.call(["vvp", "-n", image, "+params=" + params, "+trim=%d" % linear_loop.TRIM,
                                    "+trim_field=%d" % linear_loop.field_for(linear_loop.TRIM),
                                    "+scenario=" + scenario], cwd=folder,
                                   stdout=out, stderr=subprocess.STDOUT)
        with open(log) as handle:
            text = handle.read()
        sys.stderr.write("".join("%s: %s\n" % (scenario, line) for line in text.splitlines()
                                 if line.startswith("FAIL") or " = " in line))
        if code != 0:
            raise sim.SimulationError("scenario %s stopped (exit %d), see %s" % (scenario, code, log))
        figures[scenario] = scenario_figures(text)
    return figures


def bench():
    corner = sim.Corner()
    folder = corner.folder

    # BLOCK DECKS
    refdet_text, last_edge = refdet_deck(corner)
    names = ["gmpump", "fllpump", "vimon", "pfd", "lpfz", "lpf", "ldodc", "ldostart", "ldopsrr", "refdet"]
    texts = [pump.gmpump_deck(corner), pump.fllpump_deck(corner), pump.vimon_deck(corner),
             pfd_deck(corner), pump.lpf_deck(corner), lpf_deck(corner),
             ldo.dc_deck(corner), ldo.start_deck(corner), ldo.psrr_deck(corner), refdet_text]
    jobs = [scan_deck(corner)] + [(os.path.join(folder, "fit_" + name), text) for name, text in zip(names, texts)]
    results = dict(zip(names, sim.run_decks(jobs)[1:]))
    print("block decks and scan: %.0f s CPU" % sim.cpu_seconds(), file=sys.stderr)

    values = {}
    values.update(pump_values(results["gmpump"]))
    values.update(fllpump_values(results["fllpump"]))
    values.update(vimon_values(results["vimon"]))
    values.update(pfd_values(os.path.join(folder, "fit_pfd"), corner.vdd))
    values.update(proportional_values(results["lpfz"]))
    values.update(lpf_values(results["lpf"]))
    values.update(ldo_values(results["ldodc"], results["ldostart"]))
    values.update(refdet_values(results["refdet"], last_edge, corner.vdd))
    values.update(sampler_values(corner))
    values.update(oscillator_values(corner))

    params = os.path.join(folder, "plant.params")
    write_params(params, values)
    for name in sorted(values):
        print("param %s %.6g" % (name, values[name]), file=sys.stderr)

    # LINEAR LOOP
    symbols = linear_loop.gains(read_params(params))
    linear = linear_loop.figures(symbols)
    sim.report("bw_mhz", linear["bw_hz"] / 1e6)
    sim.report("pm_deg", linear["pm_deg"])
    sim.report("fc_mhz", linear["fc_hz"] / 1e6)
    sim.report("fz_mhz", linear["fz_hz"] / 1e6)

    # SUPPLY-INDUCED JITTER ESTIMATE
    fitted = read_params(params)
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
    figures = run_scenarios(folder, params)
    print("scenarios: %.0f s CPU" % (sim.cpu_seconds() - spent), file=sys.stderr)
    for scenario in SCENARIOS:
        sim.report("%s_failures" % scenario, figures[scenario]["failures"])
    if "lock_time_us" in figures["cold"]:
        sim.report("lock_time_us", figures["cold"]["lock_time_us"])
    else:
        print("cold start did not lock: lock_time_us not printed", file=sys.stderr)
    for name in ("step_peak_deg", "step_settle_us"):
        if name in figures["step"]:
            sim.report(name, figures["step"][name])
    sim.report("assert_failures", sum(figures[s]["failures"] for s in SCENARIOS))
    print("model bench CPU time %.1f s" % sim.cpu_seconds(), file=sys.stderr)


if __name__ == "__main__":
    sim.main(bench)
