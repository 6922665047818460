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
import cmlbias  # noqa: E402
import ldo  # noqa: E402
import measure  # noqa: E402
import lockdet  # noqa: E402
import linear_loop  # noqa: E402
import loop  # noqa: E402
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
# lockdet passes a sample's decision to CMP as the next sample is taken, so the comparator is read one reference
# period and 4 ns after each sampling edge, where the decision on that edge's sample has settled.
CMP_READ_DELAY = lockdet.DECISION_DELAY + 4e-9


# VARACTORS
# The vco alone at the preset deck's VREG, VP and VI on the loop's band, with an AC source on VP and then on VI: the
# capacitance each control line takes. The tank nodes sit on the coil's centre tap, an AC ground at 1 MHz. The tail
# is fed from bgr's IB0, as in the top.
VARACTOR_FREQUENCY = 1e6
VARACTOR_LINE = "CVAR vp vreg "


def varactor_deck(corner, band, preset, settings):
    """The varactor deck on band at the preset's operating point, with the oscillator decks' solver settings."""
    levels = [preset["vreg"] if level > 0 else 0.0 for level in vco.bits(band)]
    body = "\n".join([
        "VDDH vddh 0 %g" % corner.vddh,
        "VDD vdd 0 %g" % corner.vdd,
        "VSUP vsup 0 %.6g" % preset["vreg"],
        "RSUP vsup vreg 0.5",
        cmlbias.bandgap(oscillator="ibt"),
        "VVP vp 0 dc %.6g ac 1" % preset["vp"],
        "VVI vi 0 dc %.6g ac 0" % preset["vi"],
        "VB2 b2 0 %g" % levels[0],
        "VB1 b1 0 %g" % levels[1],
        "VB0 b0 0 %g" % levels[2],
        "VENH enh 0 0",
        "XVCO vreg 0 tp tn vp vi b2 b1 b0 enh ibt vco",
        ".options rshunt=1e12 abstol=1e-10 vntol=1e-5",
        ".options " + settings,
    ])
    control = "\n".join([
        "op",
        "ac lin 1 %g %g" % (VARACTOR_FREQUENCY, VARACTOR_FREQUENCY),
        "let var_vp_im = imag(-i(vvp))",
        "print var_vp_im",
        "alter @vvp[acmag] = 0",
        "alter @vvi[acmag] = 1",
        "ac lin 1 %g %g" % (VARACTOR_FREQUENCY, VARACTOR_FREQUENCY),
        "let var_vi_im = imag(-i(vvi))",
        "print var_vi_im",
    ])
    return sim.deck_text(corner, "model fit: varactor capacitance on VP and VI", body, control=control)


def varactor_values(results, frequency=VARACTOR_FREQUENCY):
    """The capacitance (F) on VP and on VI from the varactor deck's susceptances."""
    omega = 2 * math.pi * frequency
    found = {line: sim.need(results, "var_%s_im" % line, "in the varactor deck") / omega for line in ("vp", "vi")}
    for line, capacitance in found.items():
        if not 0 < capacitance < 10e-12:
            raise sim.SimulationError("varactor: %g F on %s" % (capacitance, line.upper()))
    return found


# FILTER
def lpf_deck(corner, varactors):
    """C_I, C2 and R_Z from the currents of AC sources on VC and VI at 100 kHz, V_B from the operating point, and the
    preset switch from the DC current it adds at VC 0.1 V above V_B. The varactors' capacitance (F) on VP and VI
    loads the filter, so that C2 holds the I varactor."""
    body = pump.SUPPLIES.format(vreg=pump.VREG, vdd=corner.vdd, vddh=corner.vddh) + """
VBYP byp 0 0
VPRE pre 0 0
VVC vc 0 dc 1.25 ac 1
VVI vi 0 dc 1.25 ac 0
X1 vreg 0 ip ii vp vi vc byp pre lpf
CVAR vp vreg {vp:.6g}
CVARI vi vreg {vi:.6g}
""".format(vp=varactors["vp"], vi=varactors["vi"])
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


def proportional_deck(corner, varactors):
    """The pump bench's lpf deck with the P varactor's measured capacitance (F) in place of its own."""
    return replace_line(pump.lpf_deck(corner), VARACTOR_LINE, VARACTOR_LINE + "%.6g" % varactors["vp"])


def proportional_values(results):
    """lpf_r_p and lpf_c_p from the proportional deck: R_P at 100 kHz and the -3 dB pole with the P varactor on VP,
    so that C_P holds the varactor too."""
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
        "optran 0 0 0 0.25n 300n 0",  # the loss decks' step: at 1 ns vcobuf's self-heating ran to NaN at ff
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
# -2.9 (ff), -0.4 (typ) and +0.2 rad (ss), and passes its rising zero within 0.9 rad of that, so the span holds both
# at every corner with a step to spare at either end. The falling zero, where the loop locks, is half a turn from the
# rising one and may lie outside the span: it is taken from the fit, and the zero decks check it. In a scan at pi/12
# an edge, fits from the second cycle on were within 0.5 % of those from the fourth at typ.
SCAN_RATE = lockdet.F_REF / 20
SCAN_PHASE = -4.28
SCAN_CYCLES = 17
SCAN_FIT_FROM = 2
# Twelve steps a carrier cycle in place of sixteen cost 0.7 of the time and moved the replica's A_s and V_OS by under
# 0.1 % at ss.
SCAN_MAX_STEP = lockdet.T_VCO / 12
# The loop bench runs the same scan, although it takes only sspd's falling zero from it: at a corner one run of the
# scan, of the zero decks that it places and of the pump decks serves both benches (sim.run_deck; failure note 187).


def scan_deck(corner, swing, cycles=SCAN_CYCLES):
    """The phase scan with the carrier at swing (V pp differential), the tank's swing in the preset deck."""
    if not 0 < swing < 2 * vco.VREG:
        raise sim.SimulationError("scan: tank swing %g V pp" % swing)
    stop = lockdet.REF_EDGE + cycles * lockdet.T_REF
    body = lockdet.body(corner, SCAN_PHASE, lockdet.ramp(SCAN_RATE), cycles + 1, swing=swing)
    return lockdet.deck(corner, "scan", body, stop, max_step=SCAN_MAX_STEP)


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
    """The replica's A_s and V_OS, and sspd's sine-fit slope for comparison, from the scan deck that has run."""
    times, waves = lockdet.waves(corner, "scan")
    start = lockdet.REF_EDGE + SCAN_FIT_FROM * lockdet.T_REF - 0.1e-9
    fitted = zero_slope(bank_fit(times, waves, corner.vdd, start, SCAN_RATE, SSPD_BANKS), "sspd")
    fit = bank_fit(times, waves, corner.vdd, start, SCAN_RATE, REPLICA_BANKS)
    replica = zero_slope(fit, "lockdet replica")
    offset = comparator_offset(select_rising(replica_pairs(times, waves, corner.vdd, start), fit[0], fit[1],
                                             SCAN_RATE))
    print("scan: sspd's sine fit %.4f V/rad at its zeros, replica A_s %.4f V/rad, V_OS %.4f V rising"
          % (fitted, replica, offset), file=sys.stderr)
    if not 0 < offset < replica:
        raise sim.SimulationError("lockdet: V_OS %g V outside (0, A_s %g V)" % (offset, replica))
    return {"lockdet_a_s": replica, "lockdet_v_os": offset}


def fitted_zero(fit, rising=False):
    """psi in (-pi, pi] at which a fitted held sample a sin(psi) + b cos(psi) + c passes zero, falling or rising."""
    a, b, c = fit
    radius = math.hypot(a, b)
    if radius <= abs(c):
        raise sim.SimulationError("scan: offset %g V beyond the amplitude %g V, no zero" % (c, radius))
    turn = math.asin(-c / radius)
    psi = (turn if rising else math.pi - turn) - math.atan2(b, a)
    return math.atan2(math.sin(psi), math.cos(psi))


def scan_zero(corner):
    """The carrier phase at which sspd's banks hold zero on the falling side, from the scan deck that has run."""
    times, waves = lockdet.waves(corner, "scan")
    start = lockdet.REF_EDGE + SCAN_FIT_FROM * lockdet.T_REF - 0.1e-9
    return SCAN_PHASE + fitted_zero(bank_fit(times, waves, corner.vdd, start, SCAN_RATE, SSPD_BANKS))


# SAMPLER AT THE LOCK ZERO
# K_P, G_P and R_P are positive and neither vcobuf nor sspd inverts, so the loop locks where the held sample falls
# through zero as the tank's phase advances. Two decks sit at that zero, as the scan's fit places it, with gmpump on
# the held nodes as in the top and its outputs held at the filter's level. They differ only in sign: each kicks one
# bank A sample by +-ZERO_KICK_RAD over lockdet's 1 ns ramps and then holds the phase +-ZERO_STEP_RAD away from two
# edges later on. Both carry the same drift after the operating point, so their difference has none. The kicked
# sample's difference and the next one's give the share m that a sample carries into the next. The step's difference
# on the last two edges, 30 ns after it, gives A_s. gmpump's IB comes from bgr's IB4, as in the top.
ZERO_KICK_RAD = 0.2
ZERO_KICK_EDGE = 2
ZERO_STEP_RAD = 0.2
ZERO_STEP_EDGE = 4
ZERO_EDGES = 11
ZERO_DECKS = (("zero_plus", 1), ("zero_minus", -1))
ZERO_LEAST_STEP = 0.01
ZERO_TWIN_V = 1e-3            # the decks' samples before the kick, which must agree
ZERO_REACH_RAD = 0.3          # the deck's phase from the zero its samples give
# The held sample follows a phase step by nine tenths within an edge and then creeps on with sspd's held common
# mode (some 30 ns). At ss the slope reads 0.124 V/rad 10 ns after the step and 0.131 V/rad 30 ns after it, and a
# longer pair run by hand puts the end of the creep near 0.138 V/rad.
# On the single kicked deck that these replace, twelve steps a carrier cycle in place of sixteen cost half the time
# and moved the share by 0.001 at typ.
ZERO_MAX_STEP = lockdet.T_VCO / 12
ZERO_PUMP = """VDDH vddh 0 {vddh}
""" + cmlbias.bandgap(pump="ib") + """
VEN en 0 {vdd}
VT1 t1 0 0
VT0 t0 0 {vdd}
VIP ip 0 {vb}
VII ii 0 {vb}
XP vreg vdd 0 vap van vbp vbn cks0 cks1 en t1 t0 ip ii ib gmpump"""


def zero_schedule(kick_edge=ZERO_KICK_EDGE, step_edge=ZERO_STEP_EDGE, edges=ZERO_EDGES):
    """The kicked and the stepped bank A edges and the deck's stop, after the sample of edge number `edges`."""
    if kick_edge % 2 or step_edge % 2 or not 2 <= kick_edge <= step_edge - 2 or edges < step_edge + 3:
        raise sim.SimulationError("zero decks: kick on edge %d, step on edge %d of %d, need even edges, the step two "
                                  "after the kick and three more after it" % (kick_edge, step_edge, edges))
    first = lockdet.REF_EDGE + lockdet.CKS_FALL
    return (first + kick_edge * lockdet.T_REF, first + step_edge * lockdet.T_REF,
            first + edges * lockdet.T_REF + 1.5e-9)


def zero_corners(sign, kick_rad=ZERO_KICK_RAD, step_rad=ZERO_STEP_RAD):
    """The carrier's phase corners of one zero deck: the kick, then the step held to the end."""
    kick, step, _ = zero_schedule()
    ramp = lockdet.KICK_RAMP
    return [(0.0, 0.0), (kick - 2 * ramp, 0.0), (kick - ramp, sign * kick_rad), (kick + ramp, sign * kick_rad),
            (kick + 2 * ramp, 0.0), (step - 2 * ramp, 0.0), (step - ramp, sign * step_rad)]


def zero_deck(corner, swing, phase, name, sign):
    """One zero deck with the carrier at swing (V pp differential) and phase (rad), the banks' falling zero."""
    if not 0 < swing < 2 * vco.VREG:
        raise sim.SimulationError("zero deck: tank swing %g V pp" % swing)
    if sign not in (1, -1):
        raise sim.SimulationError("zero deck: sign %r" % sign)
    _, _, stop = zero_schedule()
    body = lockdet.body(corner, phase, zero_corners(sign), ZERO_EDGES + 2, swing=swing)
    lines = body.split("\n")
    for node in ("vap", "van", "vbp", "vbn"):
        found = [k for k, line in enumerate(lines) if line.startswith("C") and line.split()[1:3] == [node, "0"]]
        if len(found) != 1:
            raise sim.SimulationError("zero deck: lockdet's body has %d caps on %s, expected 1" % (len(found), node))
        del lines[found[0]]
    lines.append(ZERO_PUMP.format(vddh=corner.vddh, vdd=corner.vdd, vb=vco.VP_QUIESCENT))
    return lockdet.deck(corner, name, "\n".join(lines), stop, max_step=ZERO_MAX_STEP)


def zero_samples(corner, name):
    """(edge, bank, held sample) of sspd's banks in a zero deck that has run, bank 0 being A."""
    times, waves = lockdet.waves(corner, name)
    return [(edge, bank, value) for bank, (clock, plus, minus) in enumerate(SSPD_BANKS)
            for edge, value in lockdet.held(times, waves, clock, plus, minus, corner.vdd, 0.0)]


def zero_values(plus, minus, kick, step, kick_rad=ZERO_KICK_RAD, step_rad=ZERO_STEP_RAD):
    """A_s and the memory share at the falling zero from the two zero decks' (edge, bank, held sample) triples, plus
    from the deck that kicks and steps the phase forward.

    The difference of the decks at each edge is taken. The kicked edge's gives the kick's step and the next edge's
    over it the share. The mean of the step's difference on the last two edges over twice step_rad is the slope,
    which must be negative, and A_s is its size. The decks' mean there, over that slope, is how far the decks' phase
    lies from the zero. Fails when the decks' edges differ or do not alternate between the banks, when they differ
    before the kick, when the kick moved its sample too little, or when the zero is out of reach."""
    if not plus or len(plus) != len(minus):
        raise sim.SimulationError("zero decks: %d and %d samples" % (len(plus), len(minus)))
    if not all(math.isfinite(value) for _, _, value in plus + minus):
        raise sim.SimulationError("zero decks: a held sample is not finite")
    first, second = sorted(plus), sorted(minus)
    for (edge, bank, _), (other, other_bank, _) in zip(first, second):
        if abs(edge - other) > 0.5e-9 or bank != other_bank:
            raise sim.SimulationError("zero decks: edges at %.3f and %.3f ns differ" % (edge * 1e9, other * 1e9))
    banks = [bank for _, bank, _ in first]
    if any(x == y for x, y in zip(banks, banks[1:])):
        raise sim.SimulationError("zero decks: the edges do not alternate between the banks")
    edges = [edge for edge, _, _ in first]
    at = [k for k, edge in enumerate(edges) if abs(edge - kick) < 0.5e-9]
    stepped = [k for k, edge in enumerate(edges) if abs(edge - step) < 0.5e-9]
    if len(at) != 1 or len(stepped) != 1:
        raise sim.SimulationError("zero decks: %d edges at the kick and %d at the step, expected one each"
                                  % (len(at), len(stepped)))
    k, j = at[0], stepped[0]
    if k < 1 or j < k + 2 or len(edges) < j + 4:
        raise sim.SimulationError("zero decks: the kick needs an edge before it and the step three after it")
    difference = [(p - m) / 2 for (_, _, p), (_, _, m) in zip(first, second)]
    before = max(abs(d) for d in difference[:k])
    if before > ZERO_TWIN_V:
        raise sim.SimulationError("zero decks: %.2f mV apart before the kick" % (before * 1e3))
    if abs(difference[k]) < ZERO_LEAST_STEP:
        raise sim.SimulationError("zero decks: the kick moved its sample by %.4g V only" % difference[k])
    share = difference[k + 1] / difference[k]
    slope = (difference[-1] + difference[-2]) / (2 * step_rad)
    if slope >= 0:
        raise sim.SimulationError("zero decks: the held sample rises with the phase (%.4f V/rad), so the decks sit on "
                                  "the zero the loop does not lock on" % slope)
    level = sum(p + m for (_, _, p), (_, _, m) in zip(first[-2:], second[-2:])) / 4
    offset = -level / slope
    if abs(offset) > ZERO_REACH_RAD:
        raise sim.SimulationError("zero decks: the zero lies %.3f rad from the decks' phase" % offset)
    return {"a_s": -slope, "share": share, "kick_v": difference[k],
            "early_v_per_rad": -(difference[j + 2] + difference[j + 3]) / (2 * step_rad), "zero_offset_rad": offset}


# PUMP SETTLING
# gmpump into lpf with the measured varactors on VP and VI, clocked by refbuf from REF's 50 ohm source. Both banks
# hold zero, and from the kicked bank A edge on each bank holds SETTLE_STEP_V. The mean delay of a step response,
# the integral of (1 - response / settled), is the sum of the time constants along it and sets the phase that the
# path loses at the crossover, so each path is given one time constant with that mean delay: the I output's from
# its current, read on a probe in series with II, and the P output's from VP's less R_P C_P. The banks' switching
# ripple is under 1 % of the step, and the mean level before the step is taken off.
SETTLE_STEP_V = 0.05
SETTLE_KICK_EDGE = 4
SETTLE_HOLDS = 7
# The last hold may still move by a tenth of the settled value, and its distance to it may keep up to SETTLE_RATIO of
# itself from one hold to the next (a pole of 22 ns): the tail is extrapolated from the last three holds, and a filter slipped to
# five times its R_P (lpf_rp_length_slip) leaves VP some 6 % from settled after seven holds.
SETTLE_FLAT = 0.1
SETTLE_RATIO = 0.8
SETTLE_MAX_STEP = 25e-12
# refbuf's toggle flop starts in the state whose first REF edge makes CKS0 fall, so that bank A samples on even
# edges as in the lockdet decks.
SETTLE_FLOP = {"xr.q": 0, "xr.qb": 1, "xr.m1": 1, "xr.m2": 0, "xr.s1": 0, "xr.s2": 1}


def settle_schedule():
    """The kicked bank A edge (CKS0's nominal fall) and the deck's stop."""
    kick = lockdet.REF_EDGE + lockdet.CKS_FALL + SETTLE_KICK_EDGE * lockdet.T_REF
    return kick, kick + SETTLE_HOLDS * lockdet.T_REF


def held_step(bank, level, common):
    """PWL texts of one bank's held sources (plus, minus): the bank takes the step halfway through the tracking
    phase before its first edge from the kicked one on."""
    first = lockdet.REF_EDGE + lockdet.CKS_FALL + (SETTLE_KICK_EDGE + bank) * lockdet.T_REF - lockdet.T_REF / 2
    return ["PWL(0 %.6g %.6g %.6g %.6g %.6g)" % (common, first, common, first + 0.1e-9, common + sign * level / 2)
            for sign in (1, -1)]


def settle_deck(corner, varactors, vi, vreg, common):
    """The pump settling deck, VC and VI starting at vi, VREG at vreg, the held level common, IB from bgr."""
    kick, stop = settle_schedule()
    lines = [pump.SUPPLIES.format(vreg=vreg, vdd=corner.vdd, vddh=corner.vddh).strip(),
             lockdet.ref_source(int(stop / lockdet.T_REF) + 2), "RS src ref 50",
             "XR vdd 0 ref ckr cks0 cks1 refbuf",
             "CS0 cks0 0 30f", "CS1 cks1 0 30f", "CR ckr 0 15f",
             pump.BIAS.strip(), "VEN en 0 %g" % corner.vdd, "VT1 t1 0 0", "VT0 t0 0 %g" % corner.vdd,
             "VBYP byp 0 %g" % vreg, "VPRE pre 0 0"]
    for bank, (plus, minus) in enumerate((("vap", "van"), ("vbp", "vbn"))):
        for node, wave in zip((plus, minus), held_step(bank, SETTLE_STEP_V, common)):
            lines += ["V%s %ss 0 %s" % (node.upper(), node, wave), "R%s %ss %s 1k" % (node.upper(), node, node),
                      "C%s %s 0 10f" % (node.upper(), node)]
    lines += ["XP vreg vdd 0 vap van vbp vbn cks0 cks1 en t1 t0 ip iim ib gmpump",
              "VMI iim ii 0",
              "XF vreg 0 ip ii vp vi vc byp pre lpf",
              "CVP vp vreg %.6g" % varactors["vp"],
              "CVI vi vreg %.6g" % varactors["vi"],
              ".ic v(vc)=%.4f v(vi)=%.4f " % (vi, vi) + " ".join(
                  "v(%s)=%g" % (node, level * corner.vdd) for node, level in sorted(SETTLE_FLOP.items())),
              ".options method=trap rshunt=1e12"]
    control = "\n".join([
        "tran 5p %.6g 0 %.6g" % (stop, SETTLE_MAX_STEP),
        "wrdata settle.txt v(cks0) v(vp) i(vmi)",
    ])
    return sim.deck_text(corner, "model fit: pump settling over a hold", "\n".join(lines), control=control)


def mean_delay(times, response, start, stop, hold=lockdet.T_REF):
    """The mean delay (s) of a step response from start: the integral of 1 - response / settled, and the settled
    value. The means over the last three holds give the settled value and the tail beyond stop, for a slowest pole
    that shrinks the response's distance to it by the same ratio each hold (each hold carries the same switching
    ripple). Fails on a response that is still moving: its last two holds differ by more than SETTLE_FLAT of the
    settled value, or its distance to it keeps SETTLE_RATIO of itself or more from one hold to the next."""
    if not start < stop - 3 * hold or times[0] > start or times[-1] < stop * 0.999:
        raise sim.SimulationError("settling: the step at %.4g s and three holds to %.4g s are not in the run"
                                  % (start, stop))
    means = [measure.average(times, response, stop - k * hold, stop - (k - 1) * hold) for k in (3, 2, 1)]
    first, second = means[1] - means[0], means[2] - means[1]
    # A response already flat to a thousandth has no tail to extrapolate, and its ratio is noise.
    ratio = second / first if abs(first) > 1e-3 * abs(means[2]) else 0.0
    if ratio >= SETTLE_RATIO:
        raise sim.SimulationError("settling: the last holds' means %s close in by only %.2f a hold, still moving"
                                  % (", ".join("%.4g" % mean for mean in means), ratio))
    ratio = max(ratio, 0.0)
    settled = means[2] + second * ratio / (1 - ratio)
    if settled == 0 or abs(second) > SETTLE_FLAT * abs(settled):
        raise sim.SimulationError("settling: the last two holds' means %.4g and %.4g differ, still moving"
                                  % (means[1], means[2]))
    inside = [(t, v) for t, v in zip(times, response) if start <= t <= stop]
    area = sum((b[0] - a[0]) * (2 - (a[1] + b[1]) / settled) / 2 for a, b in zip(inside, inside[1:]))
    tail = hold * (settled - means[2]) / settled * ratio / (1 - ratio)
    return area + tail, settled


def settle_values(folder, vdd, params):
    """pump_tau_p and pump_tau_i from the settling deck that has run, with params' lpf_r_p and lpf_c_p; and VP's mean
    delay (s) and the settled gains G_P and G_I (A/V), for a check against the DC deck."""
    times, clock, vp, current = sim.read_columns(os.path.join(folder, "settle.txt"), 3)
    kick, stop = settle_schedule()
    falls = measure.crossings(times, clock, vdd / 2, rising=False)
    near = [t for t in falls if abs(t - kick) < 0.5e-9]
    if len(near) != 1:
        raise sim.SimulationError("settling: %d CKS0 falls at the kicked edge, expected one" % len(near))
    start = near[0]
    before = (start - 2 * lockdet.T_REF, start)
    # ngspice's probe current flows in at its + node, the pump's side.
    responses = []
    for wave in (vp, current):
        level = measure.average(times, wave, *before)
        responses.append([value - level for value in wave])
    delay_p, vp_settled = mean_delay(times, responses[0], start, min(stop, times[-1]))
    delay_i, i_settled = mean_delay(times, responses[1], start, min(stop, times[-1]))
    tau_p = delay_p - params["lpf_r_p"] * params["lpf_c_p"]
    if tau_p < 0 or delay_i < 0:
        raise sim.SimulationError("settling: VP's mean delay %.3g s under R_P C_P %.3g s, or II's %.3g s negative"
                                  % (delay_p, params["lpf_r_p"] * params["lpf_c_p"], delay_i))
    return {"pump_tau_p": tau_p, "pump_tau_i": delay_i}, {
        "vp_delay_s": delay_p, "g_p": vp_settled / params["lpf_r_p"] / SETTLE_STEP_V,
        "g_i": i_settled / SETTLE_STEP_V}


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

# The band tables hold the window's ends and a point END_SPAN inside each, so that their end segments give K_I at
# vimon's worst-case thresholds. Each point is a deck of its own: a 0.1 V step of VI is some 5 % short 0.5 ns
# after it, where two decks from their own operating points share the kick's drift.
END_SPAN = 0.1
TABLE_VI = (vco.WINDOW_LOW, vco.WINDOW_LOW + END_SPAN, vco.WINDOW_HIGH - END_SPAN, vco.WINDOW_HIGH)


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
        raise sim.SimulationError("deck has %d lines starting '%s', expected 1" % (len(found), prefix))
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
    """osc_points_B, osc_vi_B_K and osc_f_B_K for every band from its runs over the window (the same number on
    every band), with the lock band's extra (vi, f) points merged in rising VI."""
    values = {}
    counts = set()
    for band in range(vco.BANDS):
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
    order = vco.settings_order(corner)
    spent = sim.cpu_seconds()

    # EDGE BANDS
    jobs = [("edge_b%d_%d" % (edge, k), edge, [(vi, vco.VP_QUIESCENT)], vco.VREG)
            for edge in EDGE_BANDS for k, vi in enumerate(TABLE_VI)]
    edges = {}
    for (_, edge, points, _), found in zip(jobs, run_short(corner, jobs, order, EDGE_SCHEDULE)):
        edges.setdefault(edge, []).append((points[0][0], found[0]))
    ends = bank_ends(edges)
    ranges = vco.band_ranges([m for m in ends if m["vi"] in (vco.WINDOW_LOW, vco.WINDOW_HIGH)])
    for b in range(vco.BANDS):
        print("band %d: %.4f to %.4f GHz%s" % (b, ranges[b][0] / 1e9, ranges[b][1] / 1e9,
                                              ", measured" if b in EDGE_BANDS else ""), file=sys.stderr)
    if not ranges[band][0] <= 6.4e9 <= ranges[band][1]:
        raise sim.SimulationError("band %d, the loop's, does not hold 6.4 GHz at %s" % (band, corner.name))

    # LOCK BAND
    table = sorted((m["vi"], m["f_hz"]) for m in ends if m["band"] == band)
    guess = vco.interpolate_crossing([vi for vi, _ in table], [f for _, f in table], 6.4e9)
    if guess is None:
        raise sim.SimulationError("band %d: its table %s does not cross 6.4 GHz" % (band, table))
    low, high = max(vco.WINDOW_LOW, guess - vco.DELTA_VI), min(vco.WINDOW_HIGH, guess + vco.DELTA_VI)
    middle = (low + high) / 2
    below, above, raised = run_short(corner, [
        ("lock_low_b%d" % band, band, [(low, vco.VP_QUIESCENT), (low, vco.VP_QUIESCENT + DELTA_VP)], vco.VREG),
        ("lock_high_b%d" % band, band, [(high, vco.VP_QUIESCENT), (high, vco.VP_QUIESCENT - DELTA_VP)], vco.VREG),
        ("lock_vreg_b%d" % band, band, [(middle, vco.VP_QUIESCENT)], vco.VREG + DELTA_VREG)], order, LOCK_SCHEDULE)
    points = [(low, below[0]), (high, above[0])]
    vi, _ = lock_crossing(points)

    # The band's C-V steps bend f(VI), so the line through the table's inner points can miss the crossing by
    # 50 mV (ff): one more deck on the far side then brackets it.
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
        "osc_k_p": lock_k_p((low, below[0], below[1]), (high, above[0], above[1])),
        "osc_k_vreg": (raised[0] - (below[0] + above[0]) / 2) / DELTA_VREG,
        "osc_vi_lock": vi,
        "osc_band_lock": band,
    })
    return values, {"vi": vi, "ki_hz_per_v": k_i, "points": points}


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
    for band in range(vco.BANDS):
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
    if not 0 <= band < vco.BANDS:
        raise sim.SimulationError("lock band %d outside the grid" % band)
    f = lambda b: table_frequency(band_points(params, b), vi)
    neighbours = [b for b in (band - 1, band + 1) if 0 <= b < vco.BANDS]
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


def loop_fits(corner, band, preset, replica=True):
    """The loop's own fits at the preset deck's operating point on band: the varactors on VP and VI, gmpump's gains,
    R_P and C_P, the filter's capacitors, the samplers' A_s at the preset deck's swing, the sampler's memory at the
    banks' zero and the pump's settling over a hold; with replica, the lock detector's A_s and V_OS from the scan."""
    folder = corner.folder
    order = vco.settings_order(corner)
    varactors = varactor_values(vco.run_oscillator((os.path.join(folder, "fit_varactor"),
                                                    varactor_deck(corner, band, preset, order[0]), order)))
    print("varactors at the preset: %.1f fF on VP, %.1f fF on VI" % (varactors["vp"] * 1e15, varactors["vi"] * 1e15),
          file=sys.stderr)
    spent = sim.cpu_seconds()
    names = ["lpfz", "lpf"]
    texts = [proportional_deck(corner, varactors), lpf_deck(corner, varactors)]
    scan = scan_deck(corner, preset["amplitude_v"])
    jobs = [scan] + [(os.path.join(folder, "fit_" + name), text) for name, text in zip(names, texts)]
    results = dict(zip(names, sim.run_decks(jobs)[1:]))
    print("loop decks and scan: %.0f s CPU" % (sim.cpu_seconds() - spent), file=sys.stderr)

    # The zero decks sit at the falling zero that the scan found.
    spent = sim.cpu_seconds()
    zero = scan_zero(corner)
    sim.run_decks([zero_deck(corner, preset["amplitude_v"], zero, name, sign) for name, sign in ZERO_DECKS])
    kick, step, _ = zero_schedule()
    lock = zero_values(*[zero_samples(corner, name) for name, _ in ZERO_DECKS], kick, step)
    print("zero decks at the banks' falling zero (carrier phase %.3f rad, the zero %+.3f rad from it): A_s %.4f V/rad "
          "30 ns after the step, %.4f V/rad 10 ns after it; %.1f mV kick step, share %.4f carried into the next sample "
          "(%.0f s CPU)" % (zero, lock["zero_offset_rad"], lock["a_s"], lock["early_v_per_rad"], lock["kick_v"] * 1e3,
                            lock["share"], sim.cpu_seconds() - spent), file=sys.stderr)

    # gmpump's DC and settling decks at the preset deck's VREG, about the held level of the zero decks
    held = pump.held_level([lockdet.held(*lockdet.waves(corner, name), clock, plus, minus, corner.vdd, 0.0, common=True)
                            for name, _ in ZERO_DECKS for clock, plus, minus in SSPD_BANKS], corner.vdd)
    print("gmpump decks at VREG %.4f V, held level %.4f V" % (preset["vreg"], held), file=sys.stderr)
    names, texts = ["gmpump", "settle"], [pump.gmpump_deck(corner, preset["vreg"], held),
                                          settle_deck(corner, varactors, preset["vi"], preset["vreg"], held)]
    results.update(zip(names, sim.run_decks([(os.path.join(folder, "fit_" + name), text)
                                             for name, text in zip(names, texts)])))

    values = {"sampler_memory": lock["share"], "sampler_a_s": lock["a_s"]}
    values.update(pump_values(results["gmpump"]))
    values.update(proportional_values(results["lpfz"]))
    values.update(lpf_values(results["lpf"]))
    if replica:
        values.update(sampler_values(corner))
    settled, check = settle_values(os.path.join(folder, "fit_settle"), corner.vdd, values)
    values.update(settled)
    print("settling deck: VP's mean delay %.3f ns, R_P C_P %.3f ns, so tau_P %.3f ns; tau_I %.3f ns; settled G_P "
          "%.4g and G_I %.4g A/V against the DC deck's %.4g and %.4g" % (
              check["vp_delay_s"] * 1e9, values["lpf_r_p"] * values["lpf_c_p"] * 1e9, settled["pump_tau_p"] * 1e9,
              settled["pump_tau_i"] * 1e9, check["g_p"], check["g_i"], values["pump_g_p_%d" % linear_loop.TRIM],
              values["pump_g_i_%d" % linear_loop.TRIM]), file=sys.stderr)
    return values


def bench():
    corner = sim.Corner()
    folder = corner.folder
    band = loop.OVERRIDE_BAND

    # OSCILLATOR DECKS AND THE PRESET DECK
    values, lock = oscillator_values(corner, band)
    # The preset deck and the loop fits sit at the loop bench's band decks' crossing, so that at a corner one run of
    # each serves both benches; the model's own lock decks give K_I there.
    spent = sim.cpu_seconds()
    crossing = vco.vi_for_frequency(corner, band, loop.F_TARGET)
    print("band decks of the loop bench: 6.4 GHz at VI %.4f V on band %d, the lock decks' crossing %.4f V"
          % (crossing["vi"], band, lock["vi"]), file=sys.stderr)
    preset = loop.regulated_preset(corner, crossing)
    values["osc_k_i"] = slope_at(lock["points"], preset["vi"])
    print("preset deck on bgr and ldo: %.3f MHz at VI %.4f V, VREG %.4f V, VP %.4f V, %.4f V pp; preset VI %.4f V, "
          "K_I there %.2f MHz/V (%.0f s CPU)" % (preset["f_hz"] / 1e6, crossing["vi"], preset["vreg"], preset["vp"],
                                                 preset["amplitude_v"], preset["vi"], values["osc_k_i"] / 1e6,
                                                 sim.cpu_seconds() - spent), file=sys.stderr)
    values.update(loop_fits(corner, band, preset))

    # OTHER BLOCK DECKS
    spent = sim.cpu_seconds()
    refdet_text, last_edge = refdet_deck(corner)
    names = ["fllpump", "vimon", "pfd", "ldodc", "ldostart", "ldopsrr", "refdet"]
    texts = [pump.fllpump_deck(corner), pump.vimon_deck(corner), pfd_deck(corner), ldo.dc_deck(corner),
             ldo.start_deck(corner), ldo.psrr_deck(corner), refdet_text]
    results = dict(zip(names, sim.run_decks([(os.path.join(folder, "fit_" + name), text)
                                              for name, text in zip(names, texts)])))
    print("other block decks: %.0f s CPU" % (sim.cpu_seconds() - spent), file=sys.stderr)
    values.update(fllpump_values(results["fllpump"]))
    values.update(vimon_values(results["vimon"]))
    values.update(pfd_values(os.path.join(folder, "fit_pfd"), corner.vdd))
    values.update(ldo_values(results["ldodc"], results["ldostart"]))
    values.update(refdet_values(results["refdet"], last_edge, corner.vdd))

    params = os.path.join(folder, "plant.params")
    write_params(params, values)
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
