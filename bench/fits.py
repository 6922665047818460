"""The model bench's loop fits, which the loop bench runs for its own comparison too: the varactors on VP and VI,
gmpump's gains, R_P and C_P, the filter, the samplers' A_s and memory at the banks' zero, the pump's settling over a
hold and the lock detector's A_s and V_OS from the scan, each from decks on transistors at the preset deck's
operating point."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import cmlbias  # noqa: E402
import detector  # noqa: E402
import linear_loop  # noqa: E402
import measure  # noqa: E402
import pump_decks  # noqa: E402
import sim  # noqa: E402
import top  # noqa: E402

TRIMS = linear_loop.TRIMS

# LOCK DETECTOR SCANS
# lockdet passes a sample's decision to CMP as the next sample is taken, so the comparator is read one reference
# period and 4 ns after each sampling edge, where the decision on that edge's sample has settled.
CMP_READ_DELAY = detector.DECISION_DELAY + 4e-9

# VARACTORS
# The vco alone at the preset deck's VREG, VP and VI on the loop's band, with an AC source on VP and then on VI: the
# capacitance each control line takes. The tank nodes sit on the coil's centre tap, an AC ground at 1 MHz. The tail
# is fed from bgr's IB0, as in the top.
VARACTOR_FREQUENCY = 1e6
VARACTOR_LINE = "CVAR vp vreg "


def varactor_deck(corner, band, preset, settings):
    """The varactor deck on band at the preset's operating point, with the oscillator decks' solver settings."""
    levels = [preset["vreg"] if level > 0 else 0.0 for level in top.bits(band)]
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
    body = pump_decks.SUPPLIES.format(vreg=pump_decks.VREG, vdd=corner.vdd, vddh=corner.vddh) + """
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
""".format(vreg=pump_decks.VREG)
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
    if not 0 < v_b < pump_decks.VREG:
        raise sim.SimulationError("lpf: V_B %g V outside the supply" % v_b)
    preset = value("lpf_ion") - value("lpf_ioff")
    if preset <= 0:
        raise sim.SimulationError("lpf: the preset switch draws %g A from VC above V_B" % preset)
    return {"lpf_c_i": c_i, "lpf_c_2": c_2, "lpf_r_z": 2 / sum(conductance), "lpf_v_b": v_b,
            "lpf_r_pre": (1.35 - v_b) / preset}


def replace_line(text, prefix, line):
    """text with its one line that starts with prefix replaced by line."""
    lines = text.split("\n")
    found = [k for k, old in enumerate(lines) if old.startswith(prefix)]
    if len(found) != 1:
        raise sim.SimulationError("deck has %d lines starting '%s', expected 1" % (len(found), prefix))
    lines[found[0]] = line
    return "\n".join(lines)


def proportional_deck(corner, varactors):
    """The pump bench's lpf deck with the P varactor's measured capacitance (F) in place of its own."""
    return replace_line(pump_decks.lpf_deck(corner), VARACTOR_LINE, VARACTOR_LINE + "%.6g" % varactors["vp"])


def proportional_values(results):
    """lpf_r_p and lpf_c_p from the proportional deck: R_P at 100 kHz and the -3 dB pole with the P varactor on VP,
    so that C_P holds the varactor too."""
    r_p = sim.need(results, "lpf_r", "in the lpf impedance deck")
    pole = sim.need(results, "lpf_pole", "in the lpf impedance deck")
    if r_p <= 0 or pole <= 0:
        raise sim.SimulationError("lpf: R_P %g ohm, pole %g Hz" % (r_p, pole))
    return {"lpf_r_p": r_p, "lpf_c_p": 1 / (2 * math.pi * r_p * pole)}


# GMPUMP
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
    sampler = detector.Sampler(times)
    pairs = []
    for clock, plus, minus in REPLICA_BANKS:
        for edge, sample in detector.held(times, waves, clock, plus, minus, vdd, start):
            when = edge + CMP_READ_DELAY
            if when < times[-1]:
                pairs.append((edge, sample, sampler.at(waves["cmp"], when) > vdd / 2))
    return pairs


def bank_fit(times, waves, vdd, start, offset, banks):
    """The mean of both banks' fits a sin(psi) + b cos(psi) + c of the held sample, psi = 2 pi offset t."""
    fits = [detector.fit_bank(detector.held(times, waves, clock, plus, minus, vdd, start), offset)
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


# One scan of the carrier's phase: from SCAN_PHASE at SCAN_RATE, with a whole turn and one more edge pair fitted
# from SCAN_FIT_FROM on. Where the sample rises through V_OS moves by over 3 rad between the corners and further with
# temperature, so a whole turn holds that crossing, both zeros and the falling zero on which the loop locks wherever
# they lie. In a scan at pi/12 an edge, fits from the second cycle on were within 0.5 % of those from the fourth at
# typ.
SCAN_RATE = detector.F_REF / 20
SCAN_PHASE = -4.28
SCAN_FIT_FROM = 2
SCAN_CYCLES = SCAN_FIT_FROM + round(detector.F_REF / SCAN_RATE) + 1
# Twelve steps a carrier cycle in place of sixteen cost 0.7 of the time and moved the replica's A_s and V_OS by under
# 0.1 % at ss.
SCAN_MAX_STEP = detector.T_VCO / 12
# The loop bench's fits run the same scan, although they take only sspd's falling zero from it.


def scan_deck(corner, swing, cycles=SCAN_CYCLES):
    """The phase scan with the carrier at swing (V pp differential), the tank's swing in the preset deck."""
    if not 0 < swing < 2 * top.VREG:
        raise sim.SimulationError("scan: tank swing %g V pp" % swing)
    stop = detector.REF_EDGE + cycles * detector.T_REF
    body = detector.body(corner, SCAN_PHASE, detector.ramp(SCAN_RATE), cycles + 1, swing=swing)
    return detector.deck(corner, "scan", body, stop, max_step=SCAN_MAX_STEP)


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
    times, waves = detector.waves(corner, "scan")
    start = detector.REF_EDGE + SCAN_FIT_FROM * detector.T_REF - 0.1e-9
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
    times, waves = detector.waves(corner, "scan")
    start = detector.REF_EDGE + SCAN_FIT_FROM * detector.T_REF - 0.1e-9
    return SCAN_PHASE + fitted_zero(bank_fit(times, waves, corner.vdd, start, SCAN_RATE, SSPD_BANKS))


# SAMPLER AT THE LOCK ZERO
# K_P, G_P and R_P are positive and neither vcobuf nor sspd inverts, so the loop locks where the held sample falls
# through zero as the tank's phase advances. Two decks sit at that zero, as the scan's fit places it, with gmpump on
# the held nodes as in the top and its outputs held at the filter's level. They differ only in sign: each kicks one
# bank A sample by +-ZERO_KICK_RAD over lockdet's 1 ns ramps and then holds the phase +-ZERO_STEP_RAD away from two
# edges later on. Both carry the same drift after the operating point, so their difference has none. The kicked
# sample's difference and the next one's give the share m that a sample carries into the next. The step's difference
# on the last two edges, 30 ns after it, gives A_s. gmpump's IB comes from bgr's IB4, as in the top.
# The decks find their operating point as the top's decks do, by Newton's method with rshunt at 1e12, which puts
# bgr at its own operating point. A transient operating point from zero can't serve, because bgr takes over a
# microsecond to start and at ss the first time point ran bgr's self-heating to NaN. Only off switches touch the
# nodes of the bank that holds through the operating point, so leakage alone sets them, near 1 V. Newton found them
# at ff only through its transient fallback, and the held common mode then carried them for tens of nanoseconds,
# which took 3 % off A_s at ss. The nodes of both banks are held (.ic) through the operating point at a tracking
# bank's level in the scan deck's operating point. refbuf's toggle flop is held there too, in its state with bank A
# tracking (failure note 241), but at typ and -40 C the decks still came out of the operating point with bank B
# tracking, so the kick may fall on either bank's sample: the banks are copies, and each deck is read edge by edge
# (failure note 245).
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
# mode (some 30 ns). At ss the slope reads 0.138 V/rad 10 ns after the step and 0.141 V/rad 30 ns after it, and the
# pair run on to 31 edges settles near 0.144 V/rad.
# Twenty-four steps a carrier cycle. With twelve or sixteen, a step 5 % shorter moved A_s by 0.5 % at ss (twelve) and
# by 1 % at ff (sixteen), more than the 0.5 % asked of it. The step grid divides the reference period, so every
# sampling edge meets it at the same place, and that place moves with the step. With twenty-four the same change
# moved A_s by 0.02 % at ss and at ff, for 1.6 times the iterations of twelve.
ZERO_MAX_STEP = detector.T_VCO / 24
ZERO_PUMP = """VDDH vddh 0 {vddh}
""" + cmlbias.bandgap(pump="ib") + """
VEN en 0 {vdd}
VT1 t1 0 0
VT0 t0 0 {vdd}
VIP ip 0 {vb}
VII ii 0 {vb}
XP vreg vdd 0 vap van vbp vbn cks0 cks1 en t1 t0 ip ii ib gmpump
.options rshunt=1e12"""
# Each bank B node with its bank A twin, which the zero decks hold at the same level.
ZERO_HELD = (("vbp", "vap"), ("vbn", "van"), ("x3.hb_p", "x3.ha_p"), ("x3.hb_n", "x3.ha_n"))
# refbuf's toggle flop with ck high and CKS0 high, each node as a share of VDD, as Newton's method finds it at ss and
# ff with REF low
ZERO_FLOP = {"q": 1, "qb": 0, "m1": 1, "m2": 0, "s1": 1, "s2": 0}


def zero_schedule(kick_edge=ZERO_KICK_EDGE, step_edge=ZERO_STEP_EDGE, edges=ZERO_EDGES):
    """The kicked and the stepped bank A edges and the deck's stop, after the sample of edge number `edges`."""
    if kick_edge % 2 or step_edge % 2 or not 2 <= kick_edge <= step_edge - 2 or edges < step_edge + 3:
        raise sim.SimulationError("zero decks: kick on edge %d, step on edge %d of %d, need even edges, the step two "
                                  "after the kick and three more after it" % (kick_edge, step_edge, edges))
    first = detector.REF_EDGE + detector.CKS_FALL
    return (first + kick_edge * detector.T_REF, first + step_edge * detector.T_REF,
            first + edges * detector.T_REF + 1.5e-9)


def zero_corners(sign, kick_rad=ZERO_KICK_RAD, step_rad=ZERO_STEP_RAD):
    """The carrier's phase corners of one zero deck: the kick, then the step held to the end."""
    kick, step, _ = zero_schedule()
    ramp = detector.KICK_RAMP
    return [(0.0, 0.0), (kick - 2 * ramp, 0.0), (kick - ramp, sign * kick_rad), (kick + ramp, sign * kick_rad),
            (kick + 2 * ramp, 0.0), (step - 2 * ramp, 0.0), (step - ramp, sign * step_rad)]


def zero_held(corner):
    """Each of bank B's held nodes (the keys of ZERO_HELD), mapped to the level (V) of a tracking bank at the operating
    point of the scan deck that has run; the zero decks hold both banks there. The scan's operating point may leave
    refbuf's flop either way, so the level is bank A's where CKS0 is high there and bank B's own where CKS1 is.
    Fails unless exactly one bank tracks there."""
    _, waves = detector.waves(corner, "scan")
    if waves["cks0"][0] > corner.vdd / 2 > waves["cks1"][0]:
        levels = {node: waves[twin][0] for node, twin in ZERO_HELD}
    elif waves["cks1"][0] > corner.vdd / 2 > waves["cks0"][0]:
        levels = {node: waves[node][0] for node, _ in ZERO_HELD}
    else:
        raise sim.SimulationError("scan: CKS0 %.3f V and CKS1 %.3f V at the operating point, one bank must track"
                                  % (waves["cks0"][0], waves["cks1"][0]))
    if not all(0 < level < corner.vdd for level in levels.values()):
        raise sim.SimulationError("scan: tracking levels %s outside the supply" % levels)
    return levels


def zero_deck(corner, swing, phase, name, sign, held):
    """One zero deck with the carrier at swing (V pp differential) and phase (rad), the banks' falling zero, and the
    holding bank's nodes held through the operating point at the levels (V) of held."""
    if not 0 < swing < 2 * top.VREG:
        raise sim.SimulationError("zero deck: tank swing %g V pp" % swing)
    if sign not in (1, -1):
        raise sim.SimulationError("zero deck: sign %r" % sign)
    if sorted(held) != sorted(node for node, _ in ZERO_HELD):
        raise sim.SimulationError("zero deck: held levels for %s" % ", ".join(sorted(held)))
    _, _, stop = zero_schedule()
    body = detector.body(corner, phase, zero_corners(sign), ZERO_EDGES + 2, swing=swing)
    lines = body.split("\n")
    for node in ("vap", "van", "vbp", "vbn"):
        found = [k for k, line in enumerate(lines) if line.startswith("C") and line.split()[1:3] == [node, "0"]]
        if len(found) != 1:
            raise sim.SimulationError("zero deck: lockdet's body has %d caps on %s, expected 1" % (len(found), node))
        del lines[found[0]]
    lines.append(ZERO_PUMP.format(vddh=corner.vddh, vdd=corner.vdd, vb=top.VP_QUIESCENT))
    lines.append(".ic " + " ".join("v(%s)=%.6f v(%s)=%.6f" % (node, held[node], twin, held[node])
                                   for node, twin in ZERO_HELD))
    if "X1 vdd 0 ref ckr cks0 cks1 refbuf" not in lines:
        raise sim.SimulationError("zero deck: refbuf is not X1 in lockdet's body")
    lines.append(".ic " + " ".join("v(x1.%s)=%g" % (node, level * corner.vdd)
                                   for node, level in sorted(ZERO_FLOP.items())))
    return detector.deck(corner, name, "\n".join(lines), stop, max_step=ZERO_MAX_STEP, transient_op=False)


def zero_samples(corner, name):
    """(edge, bank, held sample) of sspd's banks in a zero deck that has run, bank 0 being A."""
    times, waves = detector.waves(corner, name)
    return [(edge, bank, value) for bank, (clock, plus, minus) in enumerate(SSPD_BANKS)
            for edge, value in detector.held(times, waves, clock, plus, minus, corner.vdd, 0.0)]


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
    kick = detector.REF_EDGE + detector.CKS_FALL + SETTLE_KICK_EDGE * detector.T_REF
    return kick, kick + SETTLE_HOLDS * detector.T_REF


def held_step(bank, level, common):
    """PWL texts of one bank's held sources (plus, minus): the bank takes the step halfway through the tracking
    phase before its first edge from the kicked one on."""
    first = detector.REF_EDGE + detector.CKS_FALL + (SETTLE_KICK_EDGE + bank) * detector.T_REF - detector.T_REF / 2
    return ["PWL(0 %.6g %.6g %.6g %.6g %.6g)" % (common, first, common, first + 0.1e-9, common + sign * level / 2)
            for sign in (1, -1)]


def settle_deck(corner, varactors, vi, vreg, common):
    """The pump settling deck, VC and VI starting at vi, VREG at vreg, the held level common, IB from bgr."""
    kick, stop = settle_schedule()
    lines = [pump_decks.SUPPLIES.format(vreg=vreg, vdd=corner.vdd, vddh=corner.vddh).strip(),
             detector.ref_source(int(stop / detector.T_REF) + 2), "RS src ref 50",
             "XR vdd 0 ref ckr cks0 cks1 refbuf",
             "CS0 cks0 0 30f", "CS1 cks1 0 30f", "CR ckr 0 15f",
             pump_decks.BIAS.strip(), "VEN en 0 %g" % corner.vdd, "VT1 t1 0 0", "VT0 t0 0 %g" % corner.vdd,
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


def mean_delay(times, response, start, stop, hold=detector.T_REF):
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
    before = (start - 2 * detector.T_REF, start)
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


# PARAMETER FILE
def write_params(path, values):
    with open(path, "w") as handle:
        for name in sorted(values):
            if not math.isfinite(values[name]):
                raise sim.SimulationError("parameter %s is not finite" % name)
            handle.write("%s %.9g\n" % (name, values[name]))


def loop_fits(corner, band, preset, replica=True):
    """The loop's own fits at the preset deck's operating point on band: the varactors on VP and VI, gmpump's gains,
    R_P and C_P, the filter's capacitors, the samplers' A_s at the preset deck's swing, the sampler's memory at the
    banks' zero and the pump's settling over a hold; with replica, the lock detector's A_s and V_OS from the scan."""
    folder = corner.folder
    order = top.settings_order(corner)
    varactors = varactor_values(top.run_oscillator((os.path.join(folder, "fit_varactor"),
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
    zero, holding = scan_zero(corner), zero_held(corner)
    print("zero decks: bank B held through the operating point at %s" % ", ".join(
        "%.4f V on %s" % (holding[node], node) for node, _ in ZERO_HELD), file=sys.stderr)
    sim.run_decks([zero_deck(corner, preset["amplitude_v"], zero, name, sign, holding) for name, sign in ZERO_DECKS])
    kick, step, _ = zero_schedule()
    lock = zero_values(*[zero_samples(corner, name) for name, _ in ZERO_DECKS], kick, step)
    print("zero decks at the banks' falling zero (carrier phase %.3f rad, the zero %+.3f rad from it): A_s %.4f V/rad "
          "30 ns after the step, %.4f V/rad 10 ns after it; %.1f mV kick step, share %.4f carried into the next sample "
          "(%.0f s CPU)" % (zero, lock["zero_offset_rad"], lock["a_s"], lock["early_v_per_rad"], lock["kick_v"] * 1e3,
                            lock["share"], sim.cpu_seconds() - spent), file=sys.stderr)

    # gmpump's DC and settling decks at the preset deck's VREG, about the held level of the zero decks
    held = pump_decks.held_level([detector.held(*detector.waves(corner, name), clock, plus, minus, corner.vdd, 0.0,
                                                common=True)
                                  for name, _ in ZERO_DECKS for clock, plus, minus in SSPD_BANKS], corner.vdd)
    print("gmpump decks at VREG %.4f V, held level %.4f V" % (preset["vreg"], held), file=sys.stderr)
    names, texts = ["gmpump", "settle"], [pump_decks.gmpump_deck(corner, preset["vreg"], held),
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
