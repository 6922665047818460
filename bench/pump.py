"""Unit bench of the pump cells: gmpump, lpf, fllpump, vimon, lvlup and pfd, each on transistors at the corner.

gmpump: held samples through 1 kohm (the T/H switch) at 0.34 V common mode, the held level at typ, CKS0/CKS1 static
through 50 ohm, IB from bgr's IB4 on transistors as in the top, VREG at the ldo's own output at 17 mA in the same run
(the ldo bench's DC deck), outputs held by sources at 0.5, 1.25 and 2.0 V (the filter's compliance). The model bench
runs the same deck at its preset deck's VREG and about the held common mode of its zero decks.
fllpump: UP, DN and EN_FLL from the PFD-level CMOS driver, output held at 0.5-2.0 V, IB from bgr's IB5 as in the
top. vimon: VI ramped slowly through both thresholds (VREG 2.5 V from a source through 0.5 ohm). lvlup: driven by an
sg13_lv inverter from a 50 ps edge, loaded by two sg13_hv inverters. pfd: R and V from 200 MHz sources with 50 ps
edges through sg13_lv inverters, V lagging R by 200 ps, UP and DN loaded by the fllpump (its IB from bgr); a second
pfd run with V 20 ps late and EN low for the first two R and V edges.

Figures:
  gp_ua_per_v       G_P at TRIM 01, output at 1.25 V, held inputs at 0.34 V (uA/V)
  gi_ua_per_v       G_I at TRIM 01, the same levels (uA/V)
  gmpump_vreg_v     VREG of the gmpump deck, the ldo's output at 17 mA (V)
  trim_low, trim_high  G at TRIM 00 and 11 over G at TRIM 01, both outputs (worst of the pair)
  offset_mv         largest input-referred offset over banks, outputs and output voltages (mV)
  bank_offset_mv    largest difference of the two banks' offsets, the source of the 100 MHz tone (mV)
  gmpump_leak_na    largest output current with EN_SS = 0 over 0.5-2.0 V (nA)
  fllpump_ua        UP current into VI at 1.25 V (uA)
  fllpump_mismatch_pct  (UP - DN)/UP at 1.25 V (%)
  fllpump_leak_na   largest output current with EN_FLL = 0 over 0.5-2.0 V (nA)
  vimon_lo_err_mv   LO threshold minus VREG - 1.9 V, the larger in magnitude of the two ramp directions (mV)
  vimon_hi_err_mv   HI threshold minus VREG - 0.6 V, likewise (mV)
  lvlup_delay_ns    slower of the rising and falling delays, VDD/2 to VREG/2 (ns)
  pfd_reset_ps      width of the reset pulse on DN at VDD/2 when V lags (ps)
  pfd_small_ps      UP width minus DN width at VDD/2 with V 20 ps late: 20 with no dead zone and unit gain (ps)
  pfd_off_level_pct highest level of UP and DN while EN is low, from the start of the run, as a share of VDD (%)
  rp_kohm           proportional resistance seen by IP at 100 kHz (kohm)
  ripple_pole_mhz   -3 dB point of that impedance with 0.3 pF of varactor on VP (MHz)
  byp_ron_ohm       largest resistance of the closed R_Z bypass over VC = 0.5-2.0 V (ohm)
  turnon_phase_deg  tank phase kicked by EN_SS and BYP rising together (deg)
  turnon_ferr_khz   tank frequency step that the same turn-on leaves (kHz)
  turnon_vi_step_mv, turnon_vp_area_mv_ns  VI step and VP area of that kick, for the model's fit
  turnon_kp_mhz_per_v, turnon_ki_mhz_per_v  K_P and K_I used, from this run's band-3 decks
  turnon_static_khz, turnon_ramp_khz_per_us  what the pump's own offset current adds after turn-on (VP shift times
                    K_P, VI ramp times K_I), left out of the two kick figures
lpf: IP driven by an AC current, VP loaded by 0.3 pF to VREG (the P varactor), BYP_H high for the bypass sweep.

Turn-on: gmpump, lpf and an lvlup for BYP, loaded by the vco itself with its tail current off, so that VP and VI carry
the varactors as drawn with the tank at rest. The held inputs are all one 0.34 V source through 1 kohm and 10 fF
(zero differential input), CKS0/CKS1 static, trim 01. EN_SS and BYP rise together from sg13_lv inverters driven by
50 ps edges, BYP through lvlup. VC and VI start (.ic) at the VI that gives 6.4 GHz on band 3 at VP 1.25 V, found from
two pairs of the vco bench's oscillator decks (its tank loads): one pair at VI 1.25 V, one step of K_I, and a pair
there that gives K_P and K_I. VP and VI before the edge are their means from 10 to 1 ns before it. After it, the
pump's own offset current keeps VP shifted and VI ramping, so both are measured against the straight line through
the means of the two halves of the window 70 to 130 ns after the edge, extended back to the edge. The VI step is
that line at the edge less VI before; the areas run from the edge to the end of the window. The phase is
360 (K_P area_VP + K_I area_VI) and the frequency step K_I times the VI step. turnon(corner) returns all of it, for
the model bench to fit the kick from the same deck. The decks need coil_pi, vco, vcobuf, sspd, div2q, spinebuf and
div2h among the bench's cells; without them the turn-on figures are not printed, so their rows fail unmeasured.
The turn-on deck's gmpump takes its IB from bgr's IB4, as the gmpump deck does.
"""

import math
import os
import sys

import ldo_decks
import measure
import pump_decks
import sim
import top

VREG = pump_decks.VREG
COMMON = 0.34
VIMON_LO = VREG - 1.9
VIMON_HI = VREG - 0.6
PFD_ENABLE_S = 8.5e-9

# TURN-ON
TURNON_BAND = 3
TURNON_VI = 1.25
TURNON_EDGE_S = 15e-9
TURNON_STOP_S = 150e-9
TURNON_BEFORE_S = (-10e-9, -1e-9)
TURNON_AFTER_S = (70e-9, 130e-9)
TURNON_DELTA_VI = 0.1
TURNON_TARGET_HZ = 6.4e9
TURNON_CELLS = ("coil_pi", "vco", "vcobuf", "sspd", "div2q", "spinebuf", "div2h")


def lvlup_deck(corner):
    """Rising and falling delay through lvlup, driven and loaded by real gates."""
    half = corner.vdd / 2
    body = pump_decks.SUPPLIES.format(vreg=VREG, vdd=corner.vdd, vddh=corner.vddh) + """
VIN a0 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
XD0 a a0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XD1 a a0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
X1 vdd vreg 0 a y lvlup
XL0 l0 y 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XL1 l0 y vreg vreg sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XL2 l1 y 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XL3 l1 y vreg vreg sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
CW y 0 4f
.tran 2p 12n
""".format(vdd=corner.vdd)
    control = """
run
meas tran lv_rise trig v(a) val={half} rise=1 targ v(y) val={vreg_half} rise=1
meas tran lv_fall trig v(a) val={half} fall=1 targ v(y) val={vreg_half} fall=1
print lv_rise lv_fall
""".format(half=half, vreg_half=VREG / 2)
    return sim.deck_text(corner, "lvlup delay", body, control=control)


def lpf_figures(results):
    value = lambda name: sim.need(results, name, "in the lpf deck")
    sim.report("rp_kohm", value("lpf_r") / 1e3)
    sim.report("ripple_pole_mhz", value("lpf_pole") / 1e6)
    sim.report("byp_ron_ohm", value("lpf_ron"))


def gmpump_figures(results):
    """Gains, offsets and off-state current from the gmpump deck."""
    value = lambda name: sim.need(results, name, "in the gmpump deck")
    middle = pump_decks.OUTPUTS.index(1.25)
    gp = value("a%d_ip_g" % middle)
    gi = value("a%d_ii_g" % middle)
    if gp <= 0 or gi <= 0:
        raise sim.SimulationError("gmpump gain has the wrong sign (G_P %g, G_I %g A/V)" % (gp, gi))
    offsets = {}
    for bank in "ab":
        for index in range(len(pump_decks.OUTPUTS)):
            for port in ("ip", "ii"):
                gain = value("%s%d_%s_g" % (bank, index, port))
                offsets[bank, index, port] = -value("%s%d_%s_z" % (bank, index, port)) / gain
    worst = max(abs(v) for v in offsets.values())
    bank_gap = max(abs(offsets["a", i, p] - offsets["b", i, p]) for i in range(len(pump_decks.OUTPUTS))
                   for p in ("ip", "ii"))
    ratios = {}
    for code in (0, 3):
        ratios[code] = [value("t%d_%s_g" % (code, p)) / value("t1_%s_g" % p) for p in ("ip", "ii")]
    leak = max(value("off_ip"), value("off_ii"), value("off_ii2"))
    sim.report("gp_ua_per_v", gp * 1e6)
    sim.report("gi_ua_per_v", gi * 1e6)
    sim.report("trim_low", measure.farthest(ratios[0], 0.75))
    sim.report("trim_high", measure.farthest(ratios[3], 1.5))
    sim.report("offset_mv", worst * 1e3)
    sim.report("bank_offset_mv", bank_gap * 1e3)
    sim.report("gmpump_leak_na", leak * 1e9)


def lvlup_figures(results):
    rise = sim.need(results, "lv_rise", "in the lvlup deck")
    fall = sim.need(results, "lv_fall", "in the lvlup deck")
    if rise <= 0 or fall <= 0:
        raise sim.SimulationError("lvlup delay not positive (rise %g, fall %g s)" % (rise, fall))
    sim.report("lvlup_delay_ns", max(rise, fall) * 1e9)


def fllpump_figures(results):
    value = lambda name: sim.need(results, name, "in the fllpump deck")
    up = value("fl_up") - value("fl_zero")
    down = value("fl_dn") + value("fl_zero")
    if up <= 0 or down <= 0:
        raise sim.SimulationError("fllpump current has the wrong sign (UP %g, DN %g A)" % (up, down))
    sim.report("fllpump_ua", up * 1e6)
    sim.report("fllpump_mismatch_pct", 100 * (up - down) / up)
    sim.report("fllpump_leak_na", max(value("fl_off0"), value("fl_off1"), value("fl_off2")) * 1e9)


def vimon_errors(results):
    """LO and HI threshold errors (V), each the larger in magnitude of the up and down ramps."""
    value = lambda name: sim.need(results, name, "in the vimon deck")
    low = [value("lo_up") - VIMON_LO, value("lo_down") - VIMON_LO]
    high = [value("hi_up") - VIMON_HI, value("hi_down") - VIMON_HI]
    return measure.farthest(low), measure.farthest(high)


def vimon_figures(results):
    low, high = vimon_errors(results)
    sim.report("vimon_lo_err_mv", low * 1e3)
    sim.report("vimon_hi_err_mv", high * 1e3)


def highest_share(times, values, stop, vdd):
    """Highest of values from the first sample to stop, as a share of vdd (%); a held level counts as a pulse does."""
    if len(times) != len(values) or not times or times[0] > 0.0:
        raise sim.SimulationError("highest_share: the waveform does not start at 0 s")
    inside = [v for t, v in zip(times, values) if t <= stop]
    if len(inside) < 2 or times[-1] < stop:
        raise sim.SimulationError("highest_share: the waveform does not cover 0 to %g s" % stop)
    if not all(math.isfinite(v) for v in inside):
        raise sim.SimulationError("highest_share: a level is not finite")
    return max(inside) / vdd * 100.0


def pfd_figures(folder, small_folder, vdd):
    times, up, down = sim.read_columns(os.path.join(folder, "pfd.txt"), 2)
    width = pump_decks.last_pulse(times, down, vdd / 2, 7e-9)
    lead = pump_decks.last_pulse(times, up, vdd / 2, 7e-9)
    if not 0 < width < lead:
        raise sim.SimulationError("pfd: DN pulse %g s is not shorter than UP pulse %g s" % (width, lead))
    sim.report("pfd_reset_ps", width * 1e12)
    times, up, down = sim.read_columns(os.path.join(small_folder, "pfd.txt"), 2)
    difference = pump_decks.last_pulse(times, up, vdd / 2, 9e-9) - pump_decks.last_pulse(times, down, vdd / 2, 9e-9)
    off = max(highest_share(times, up, PFD_ENABLE_S, vdd), highest_share(times, down, PFD_ENABLE_S, vdd))
    sim.report("pfd_small_ps", difference * 1e12)
    sim.report("pfd_off_level_pct", off)


def turnon_deck(corner, vi):
    """EN_SS and BYP rising together from the logic's gates, zero held input, VC and VI preset to vi."""
    supplies = pump_decks.SUPPLIES.format(vreg=VREG, vdd=corner.vdd, vddh=corner.vddh)
    body = supplies + pump_decks.BIAS + """VHOLD hold 0 {cm}
RAP hold vap 1k
RAN hold van 1k
RBP hold vbp 1k
RBN hold vbn 1k
CAP vap 0 10f
CAN van 0 10f
CBP vbp 0 10f
CBN vbn 0 10f
VC0 c0 0 0
VC1 c1 0 {vdd}
RC0 c0 cks0 50
RC1 c1 cks1 50
VT1 t1 0 0
VT0 t0 0 {vdd}
VENIN en0 0 pwl(0 {vdd} {edge} {vdd} {edge_end} 0)
XE0 en_ss en0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XE1 en_ss en0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
VBYIN by0 0 pwl(0 {vdd} {edge} {vdd} {edge_end} 0)
XB0 byp by0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XB1 byp by0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
C_wen en_ss 0 4f
XLV vdd vreg 0 byp byp_h lvlup
VPRE pre_h 0 0
X1 vreg vdd 0 vap van vbp vbn cks0 cks1 en_ss t1 t0 ipump iint ib gmpump
X2 vreg 0 ipump iint vp vi vc byp_h pre_h lpf
C_wvp vp 0 4f
C_wvi vi 0 4f
VIBT ibt 0 0
X3 vreg 0 tp tn vp vi 0 vreg vreg 0 ibt vco
.ic v(vc)={vi} v(vi)={vi}
.options method=trap rshunt=1e12 reltol=1e-5 vntol=1e-8 abstol=1e-14
.tran 10p {stop} 0 100p
""".format(cm=COMMON, vdd=corner.vdd, edge=TURNON_EDGE_S, edge_end=TURNON_EDGE_S + 50e-12, vi=vi,
           stop=TURNON_STOP_S)
    control = """
run
wrdata turnon.txt v(vp) v(vi) v(en_ss) v(byp_h)
"""
    return sim.deck_text(corner, "gmpump and lpf turn-on, zero held input", body, control=control)


def half_means(times, values, start, stop):
    """Line through the time averages of the two halves of [start, stop]: (slope, value at the window's middle)."""
    middle = 0.5 * (start + stop)
    first = measure.average(times, values, start, middle)
    second = measure.average(times, values, middle, stop)
    return (second - first) / (0.5 * (stop - start)), 0.5 * (first + second)


def excess_area(times, values, start, stop, level, slope, centre):
    """Integral over [start, stop] of values less the line level + slope (t - centre), trapezoidal."""
    shifted = [v - level - slope * (t - centre) for t, v in zip(times, values)]
    return measure.average(times, shifted, start, stop) * (stop - start)


def kick(times, vp, vi, edge, k_p, k_i, before=TURNON_BEFORE_S, after=TURNON_AFTER_S):
    """The turn-on kick from VP and VI around the enable edge; k_p and k_i in Hz/V.

    The pump's own output at zero input (its offset current, a VP shift and a VI ramp) stays after the kick, and is
    taken out: VP and VI after the edge are measured against the line through the after window, extended back to
    the edge. Returns a dict: vi_step_v (that line at the edge less VI before), vp_area_vs and vi_area_vs (areas
    above the lines from the edge to the end of the after window), phase_deg (360 times the K-weighted areas),
    ferr_hz (K_I times the VI step), vp_static_v (VP's line less VP before) and vi_slope_v_per_s."""
    for name, wave in (("VP", vp), ("VI", vi)):
        if len(wave) != len(times):
            raise sim.SimulationError("kick: %d times for %d %s samples" % (len(times), len(wave), name))
        if not all(math.isfinite(v) for v in wave):
            raise sim.SimulationError("kick: a %s sample is not finite" % name)
    if not all(math.isfinite(k) and k > 0 for k in (k_p, k_i)):
        raise sim.SimulationError("kick: K_P %g and K_I %g Hz/V must be positive" % (k_p, k_i))
    start, stop = edge + before[0], edge + after[1]
    if times[0] > start or times[-1] < stop:
        raise sim.SimulationError("kick: the waveform (%.4g to %.4g s) does not cover %.4g to %.4g s"
                                  % (times[0], times[-1], start, stop))
    vp_before = measure.average(times, vp, edge + before[0], edge + before[1])
    vi_before = measure.average(times, vi, edge + before[0], edge + before[1])
    centre = edge + 0.5 * (after[0] + after[1])
    vp_slope, vp_level = half_means(times, vp, edge + after[0], edge + after[1])
    vi_slope, vi_level = half_means(times, vi, edge + after[0], edge + after[1])
    vp_area = excess_area(times, vp, edge, stop, vp_level, vp_slope, centre)
    vi_area = excess_area(times, vi, edge, stop, vi_level, vi_slope, centre)
    vi_step = vi_level + vi_slope * (edge - centre) - vi_before
    return {
        "vi_step_v": vi_step,
        "vp_area_vs": vp_area,
        "vi_area_vs": vi_area,
        "phase_deg": 360.0 * (k_p * vp_area + k_i * vi_area),
        "ferr_hz": k_i * vi_step,
        "vp_static_v": vp_level + vp_slope * (edge - centre) - vp_before,
        "vi_slope_v_per_s": vi_slope,
    }


def tank_fit(start_hz, stepped_hz, raised_hz):
    """K_P, K_I (Hz/V) and the frequency at VP0 from the three first-window frequencies of tank_gains' decks: VP0 -
    0.1 V, VP0 + 0.1 V and VI + 0.1 V at VP0 - 0.1 V. Fails unless both gains are positive."""
    k_p = (stepped_hz - start_hz) / (2 * top.DELTA_VP)
    k_i = (raised_hz - start_hz) / TURNON_DELTA_VI
    if not (k_p > 0 and k_i > 0):
        raise sim.SimulationError("turn-on gains: K_P %g and K_I %g Hz/V, both must be positive" % (k_p, k_i))
    return k_p, k_i, 0.5 * (start_hz + stepped_hz)


def tank_gains(corner, vi, tag):
    """K_P and K_I (Hz/V) on TURNON_BAND at vi, and the frequency there at VP0, from two oscillator decks with the
    tank's loads (vco bench's decks).

    One deck starts at VP0 - 0.1 V and steps to VP0 + 0.1 V; the other starts at VI + 0.1 V and VP0 - 0.1 V, so K_I
    comes from two decks' first windows, each from its own operating point."""
    low = top.VP_QUIESCENT - top.DELTA_VP
    high = top.VP_QUIESCENT + top.DELTA_VP
    start, stepped, raised = top.measure_decks(corner, [(TURNON_BAND, [(vi, low), (vi, high)]),
                                                        (TURNON_BAND, [(vi + TURNON_DELTA_VI, low)])], tag)
    k_p, k_i, centre = tank_fit(start["f_hz"], stepped["f_hz"], raised["f_hz"])
    print("turn-on gains: band %d, %.4f GHz at VI %.4f V, VP %.3f V; K_P %.2f MHz/V, K_I %.2f MHz/V"
          % (TURNON_BAND, centre / 1e9, vi, top.VP_QUIESCENT, k_p / 1e6, k_i / 1e6), file=sys.stderr)
    return k_p, k_i, centre


def lock_step(vi, centre, k_i):
    """VI one step of K_I from vi towards TURNON_TARGET_HZ, to the mV; fails outside vimon's window less the K_I
    deck's step."""
    target = vi + (TURNON_TARGET_HZ - centre) / k_i
    if not top.WINDOW_LOW <= target <= top.WINDOW_HIGH - TURNON_DELTA_VI:
        raise sim.SimulationError("turn-on: band %d needs VI %.4f V for %.4g GHz, outside %.2f to %.2f V"
                                  % (TURNON_BAND, target, TURNON_TARGET_HZ / 1e9, top.WINDOW_LOW,
                                     top.WINDOW_HIGH - TURNON_DELTA_VI))
    return round(target, 3)


def lock_vi(corner):
    """VI that gives 6.4 GHz on TURNON_BAND at VP0, from one step of K_I off TURNON_VI, with K_P and K_I there."""
    _, k_i, centre = tank_gains(corner, TURNON_VI, "turnon_k0")
    vi = lock_step(TURNON_VI, centre, k_i)
    k_p, k_i, centre = tank_gains(corner, vi, "turnon_k1")
    return vi, k_p, k_i, centre


def turnon_waveforms(folder, vdd):
    """VP and VI of a turn-on deck and its EN_SS edge: (times, vp, vi, edge). Fails without exactly one rising EN_SS
    edge at vdd/2, or if BYP_H never rises through VREG/2."""
    times, vp, vi, enable, bypass = sim.read_columns(os.path.join(folder, "turnon.txt"), 4)
    rising = measure.crossings(times, enable, vdd / 2, rising=True)
    if len(rising) != 1:
        raise sim.SimulationError("turn-on deck: %d rising EN_SS edges, expected 1" % len(rising))
    if not measure.crossings(times, bypass, VREG / 2, rising=True):
        raise sim.SimulationError("turn-on deck: BYP_H never rises")
    return times, vp, vi, rising[0]


def turnon(corner):
    """The turn-on kick at this corner, VC and VI preset where band 3 gives 6.4 GHz: the kick dict with
    k_p_hz_per_v, k_i_hz_per_v, vi and f_hz added."""
    vi, k_p, k_i, centre = lock_vi(corner)
    folder = os.path.join(corner.folder, "turnon")
    sim.run_deck(folder, turnon_deck(corner, vi))
    times, vp, vi_wave, edge = turnon_waveforms(folder, corner.vdd)
    found = kick(times, vp, vi_wave, edge, k_p, k_i)
    found.update({"k_p_hz_per_v": k_p, "k_i_hz_per_v": k_i, "vi": vi, "f_hz": centre})
    return found


def missing_cells(netlist, names):
    """Those of names that the netlist file defines no subcircuit for."""
    with open(netlist, errors="replace") as handle:
        defined = {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt ")
                   and len(line.split()) > 1}
    return [name for name in names if name.lower() not in defined]


def turnon_figures(found):
    sim.report("turnon_phase_deg", found["phase_deg"])
    sim.report("turnon_ferr_khz", found["ferr_hz"] / 1e3)
    sim.report("turnon_vi_step_mv", found["vi_step_v"] * 1e3)
    sim.report("turnon_vp_area_mv_ns", found["vp_area_vs"] * 1e12)
    sim.report("turnon_kp_mhz_per_v", found["k_p_hz_per_v"] / 1e6)
    sim.report("turnon_ki_mhz_per_v", found["k_i_hz_per_v"] / 1e6)
    sim.report("turnon_static_khz", found["k_p_hz_per_v"] * found["vp_static_v"] / 1e3)
    sim.report("turnon_ramp_khz_per_us", found["k_i_hz_per_v"] * found["vi_slope_v_per_s"] / 1e9)


def regulated_vreg(corner):
    """VREG of the ldo on transistors at the ldo bench's 17 mA load, from its DC deck at this corner."""
    results = sim.run_deck(os.path.join(corner.folder, "ldo"), ldo_decks.dc_deck(corner))
    vreg = sim.need(results, "vreg_1", "in the ldo deck")
    if not 0.9 * VREG < vreg < 1.1 * VREG:
        raise sim.SimulationError("ldo deck: VREG %g V at 17 mA" % vreg)
    return vreg


def bench():
    corner = sim.Corner()
    enable_late = "pwl(0 0 %g 0 %g %g)" % (PFD_ENABLE_S, PFD_ENABLE_S + 50e-12, corner.vdd)
    vreg = regulated_vreg(corner)
    sim.report("gmpump_vreg_v", vreg)
    decks = [("gmpump", pump_decks.gmpump_deck(corner, vreg, COMMON)), ("fllpump", pump_decks.fllpump_deck(corner)),
             ("vimon", pump_decks.vimon_deck(corner)), ("lvlup", lvlup_deck(corner)),
             ("pfd", pump_decks.pfd_deck(corner, 200e-12, corner.vdd)), ("lpf", pump_decks.lpf_deck(corner)),
             ("pfdsmall", pump_decks.pfd_deck(corner, 20e-12, enable_late))]
    jobs = [(os.path.join(corner.folder, name), text) for name, text in decks]
    results = sim.run_decks(jobs)
    gmpump_figures(results[0])
    fllpump_figures(results[1])
    vimon_figures(results[2])
    lvlup_figures(results[3])
    pfd_figures(jobs[4][0], jobs[6][0], corner.vdd)
    lpf_figures(results[5])

    # The turn-on rows fail unmeasured when the bench's cells leave out the vco and its tank loads.
    lacking = missing_cells(corner.netlist, TURNON_CELLS)
    if lacking:
        print("turn-on deck not run: the netlist has no %s (cells of the pump bench)" % ", ".join(lacking),
              file=sys.stderr)
        return
    turnon_figures(turnon(corner))


if __name__ == "__main__":
    sim.main(bench)
