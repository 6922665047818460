import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import ldo  # noqa: E402
import lockdet  # noqa: E402
import linear_loop  # noqa: E402
import pump  # noqa: E402
import sim  # noqa: E402
import vco  # noqa: E402

TRIMS = 4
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


def pfd_values(folder, vdd):
    times, _, down = sim.read_columns(os.path.join(folder, "pfd.txt"), 2)
    return {"pfd_t_reset": pump.last_pulse(times, down, vdd / 2, 7e-9)}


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


def scan_offsets(scans):
    """V_OS of each scan, given as a list of (held sample, CMP high) pairs, over which CMP switches. A scan that sweeps
    only one side of the threshold is passed over; fails when none switches."""
    offsets = [comparator_offset(pairs) for pairs in scans
               if any(on for _, on in pairs) and not all(on for _, on in pairs)]
    if not offsets:
        raise sim.SimulationError("lockdet: CMP switches in none of the scans")
    return offsets


def replica_pairs(times, waves, vdd, start):
    """(held replica sample, CMP high) after each sampling edge from start on, each bank read while it holds."""
    sampler = lockdet.Sampler(times)
    pairs = []
    for clock, plus, minus in (("cks0", "x3.ha_p", "x3.ha_n"), ("cks1", "x3.hb_p", "x3.hb_n")):
        for edge, sample in lockdet.held(times, waves, clock, plus, minus, vdd, start):
            when = edge + CMP_READ_DELAY
            if when < times[-1]:
                pairs.append((sample, sampler.at(waves["cmp"], when) > vdd / 2))
    return pairs


def replica_slope(times, waves, vdd, start, offset):
    """Slope of the replica banks' mean held sample at its zero, as the scan fits sspd's."""
    bank_a = lockdet.held(times, waves, "cks0", "x3.ha_p", "x3.ha_n", vdd, start)
    bank_b = lockdet.held(times, waves, "cks1", "x3.hb_p", "x3.hb_n", vdd, start)
    mean = [(x + y) / 2 for x, y in zip(lockdet.fit_bank(bank_a, offset), lockdet.fit_bank(bank_b, offset))]
    radius = math.hypot(mean[0], mean[1])
    if radius <= abs(mean[2]):
        raise sim.SimulationError("lockdet: replica offset %g V beyond its amplitude %g V" % (mean[2], radius))
    return radius * math.cos(math.asin(-mean[2] / radius))


def sampler_values(corner):
    stop = lockdet.REF_EDGE + lockdet.SCAN_CYCLES * lockdet.T_REF
    scan_decks = (("scan", lockdet.SCAN_OFFSET), ("scanlow", -lockdet.SCAN_OFFSET))
    sim.run_decks([lockdet.deck(corner, name, lockdet.body(corner, 0.0, lockdet.ramp(offset), lockdet.SCAN_CYCLES + 1),
                                stop) for name, offset in scan_decks])
    # The two scans cross the threshold a few mV apart (0.045 and 0.051 V at ss), so each gives its own and the mean
    # is kept, as for A_s. At ff the scan above 6.4 GHz sweeps only the negative half and never reaches it.
    slopes, replicas, scans = [], [], []
    start = lockdet.REF_EDGE + lockdet.SCAN_FIT_FROM * lockdet.T_REF - 0.1e-9
    for name, offset in scan_decks:
        slopes.append(lockdet.scan_figures(corner, name, offset)["slope"])
        times, waves = lockdet.waves(corner, name)
        replicas.append(replica_slope(times, waves, corner.vdd, start, offset))
        scans.append(replica_pairs(times, waves, corner.vdd, start))
        print("%s: replica A_s %.4f V/rad" % (name, replicas[-1]), file=sys.stderr)
    offsets = scan_offsets(scans)
    print("V_OS from %d scan(s): %s V" % (len(offsets), ", ".join("%.4f" % v for v in offsets)), file=sys.stderr)
    a_s = sum(slopes) / len(slopes)
    replica = sum(replicas) / len(replicas)
    offset = abs(sum(offsets) / len(offsets))
    if not 0 < offset < replica:
        raise sim.SimulationError("lockdet: V_OS %g V outside (0, A_s %g V)" % (offset, replica))
    return {"sampler_a_s": a_s, "lockdet_a_s": replica, "lockdet_v_os": offset}


# OSCILLATOR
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


def supply_deck(corner, band, vi, settings):
    """The oscillator deck at (vi, VP quiescent) with VREG DELTA_VREG higher for the vco and its loads."""
    text = vco.oscillator_deck(corner, band, [(vi, vco.VP_QUIESCENT)], settings)
    raised = "%g" % (vco.VREG + DELTA_VREG)
    for line in ("VSUP_VCO vsup 0 %g" % vco.VREG, "VSUP_LOAD vsupl 0 %g" % vco.VREG):
        if line not in text:
            raise sim.SimulationError("vco deck has no line '%s'" % line)
        text = text.replace(line, line.rsplit(" ", 1)[0] + " " + raised)
    return text


def oscillator_values(corner):
    ends = vco.measure_runs(corner, [(band, vi, vco.VP_QUIESCENT) for band in range(vco.BANDS)
                                     for vi in (vco.WINDOW_LOW, vco.WINDOW_HIGH)],
                            "band", stepped=True, settle=vco.BAND_SETTLE_NS)
    ranges = vco.band_ranges(ends)
    holding = [b for b in range(vco.BANDS) if ranges[b][0] <= 6.4e9 <= ranges[b][1]]
    if not holding:
        raise sim.SimulationError("no band holds 6.4 GHz at %s" % corner.name)
    band = min(holding, key=lambda b: abs((ranges[b][0] + ranges[b][1]) / 2.0 - 6.4e9))
    gains = vco.gains_at(corner, band, 6.4e9, "k", ends=[m for m in ends if m["band"] == band])
    low, high = max(vco.WINDOW_LOW, gains["vi"] - vco.DELTA_VI), min(vco.WINDOW_HIGH, gains["vi"] + vco.DELTA_VI)
    below, above = [vco.read_deck(os.path.join(corner.folder, "kki_%02d_b%d" % (k, band)), corner, band,
                                  [(vi, vco.VP_QUIESCENT)])[0] for k, vi in enumerate((low, high))]
    extra = [(low, below["f_hz"]), (high, above["f_hz"])]

    order = vco.settings_order(corner)
    folder = os.path.join(corner.folder, "vreg_b%d" % band)
    vco.run_oscillator((folder, supply_deck(corner, band, gains["vi"], order[0]), order))
    raised = vco.read_deck(folder, corner, band, [(gains["vi"], vco.VP_QUIESCENT)])[0]
    at_vi = below["f_hz"] + gains["ki_hz_per_v"] * (gains["vi"] - low)

    values = band_tables(ends, band, extra)
    values.update({
        "osc_vp0": vco.VP_QUIESCENT,
        "osc_vreg0": vco.VREG,
        "osc_k_i": gains["ki_hz_per_v"],
        "osc_k_p": gains["kp_hz_per_v"],
        "osc_k_vreg": (raised["f_hz"] - at_vi) / DELTA_VREG,
        "osc_vi_lock": gains["vi"],
        "osc_band_lock": band,
    })
    if values["osc_k_i"] <= 0:
        raise sim.SimulationError("K_I %g Hz/V: fllpump's UP would push the frequency away" % values["osc_k_i"])
    if values["osc_k_p"] == 0:
        raise sim.SimulationError("K_P is zero")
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
             pump.pfd_deck(corner, 200e-12, corner.vdd), pump.lpf_deck(corner), lpf_deck(corner),
             ldo.dc_deck(corner), ldo.start_deck(corner), ldo.psrr_deck(corner), refdet_text]
    jobs = [(os.path.join(folder, "fit_" + name), text) for name, text in zip(names, texts)]
    results = dict(zip(names, sim.run_decks(jobs)))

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
    figures = run_scenarios(folder, params)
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
