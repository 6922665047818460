"""Lock detector, sampler and reference path bench.

Measures, on transistors, refbuf + sspd + lockdet + refdet together: lockdet in lock and at beats of 10 and 20 MHz,
the sampled gain A_s at sspd's held outputs, the sampling-clock edges at the switches, and refdet with the reference
running and stopped. No block is a stand-in. REF is a 0.8 V pp trapezoid with 100 ps edges from 50 ohm. SP/SN come
from sine sources at 1.65 V DC, 0.35 V peak a side, through 75 ohm (vcobuf's level). sspd's held outputs carry 5 fF
each (gmpump's gates); CKS0 and CKS1 carry sspd, lockdet and 30 fF for the pump's bank select and the logic clock;
CKR carries refdet and 15 fF for the PFD; FLAG, CMP and REF_LOST carry 5 fF. RST is released at 100 ns and the
window T_win = 1.6 us runs from there.

Figures:
  as_v_per_rad        A_s, differential held sample per radian, from +-0.1 rad about the in-lock phase (V/rad)
  cks_edge_ps         slowest 20-80 % edge of CKS0/CKS1 at the switches (ps)
  cks_skew_ps         delay of CKS1's falling edge from REF less that of CKS0's (ps)
  lock_sample_mv      largest held sample of bank A during the in-lock window (mV)
  lock_toggles        CMP rising edges in the window, in lock (count)
  flag_quiet          1 if FLAG rose in the window in lock
  flag_10mhz          1 if FLAG rose within the window at a 10 MHz beat
  flag_time_10mhz_us  time from RST release to FLAG at a 10 MHz beat (us)
  flag_20mhz          1 if FLAG rose within the window at a 20 MHz beat
  flag_time_20mhz_us  time from RST release to FLAG at a 20 MHz beat (us)
  refdet_flag_ns      time from the last REF edge to REF_LOST with the reference stopped (ns)
  refdet_false        1 if REF_LOST rose again after start-up with the reference running
"""

import math
import os
import sys

import sim

F_REF = 200e6
F_VCO = 32 * F_REF
T_RESET = 100e-9
T_WIN = 1.6e-6
PHASE_STEP = 0.1


def ref_source(vdd, cycles=None):
    """REF: 0.8 V pp trapezoid, 100 ps edges, first rising edge at 1 ns; it starts at its mean, 0 V, so the
    operating point leaves refbuf's coupling capacitor where it settles."""
    cycle = [(1e-9, -0.4), (1.1e-9, 0.4), (3.5e-9, 0.4), (3.6e-9, -0.4), (6e-9, -0.4)]
    points = [(0.0, 0.0), (0.4e-9, -0.4)]
    if cycles is None:
        points += cycle
        tail = " r=1e-09"
    else:
        for k in range(cycles):
            points += [(t + k / F_REF, v) for t, v in cycle[(1 if k else 0):]]
        tail = ""
    return "VREF src 0 PWL(%s)%s" % (" ".join("%.4g %g" % point for point in points), tail)


def body(corner, f_sp, phase, stop_after=None, rst=True):
    """The bench circuit: REF through refbuf to sspd and lockdet, refdet on CKR."""
    vdd = corner.vdd
    ref = ref_source(vdd, stop_after)
    rst_source = ("VRST rst 0 PWL(0 %g %g %g %g 0)" % (vdd, T_RESET - 50e-12, vdd, T_RESET) if rst
                  else "VRST rst 0 %g" % vdd)
    degrees = math.degrees(phase)
    return "\n".join([
        "VDD vdd 0 %g" % vdd,
        ref,
        "RS src ref 50",
        "X1 vdd 0 ref ckr cks0 cks1 refbuf",
        "X2 vdd 0 sp sn cks0 cks1 vap van vbp vbn sspd",
        "X3 vdd 0 sp sn cks0 cks1 rst flag cmp lockdet",
        "X4 vdd 0 ckr lost refdet",
        "VP vp 0 SIN(1.65 0.35 %.6g 0 0 %.6f)" % (f_sp, degrees),
        "VN vn 0 SIN(1.65 -0.35 %.6g 0 0 %.6f)" % (f_sp, degrees),
        "RP vp sp 75",
        "RN vn sn 75",
        "CAP vap 0 5f", "CAN van 0 5f", "CBP vbp 0 5f", "CBN vbn 0 5f",
        "CS0 cks0 0 30f", "CS1 cks1 0 30f", "CR ckr 0 15f",
        "CF flag 0 5f", "CC cmp 0 5f", "CL lost 0 5f",
        rst_source,
    ])


def deck(corner, name, f_sp, phase, stop, max_step, stop_after=None, rst=True):
    control = "\n".join([
        "tran 1p %g 0 %g" % (stop, max_step),
        "let va = v(vap) - v(van)",
        "let vb = v(vbp) - v(vbn)",
        "wrdata %s.txt v(ref) v(cks0) v(cks1) va vb v(cmp) v(flag) v(lost)" % name,
    ])
    text = sim.deck_text(corner, "lockdet bench: " + name, body(corner, f_sp, phase, stop_after, rst),
                         control=control)
    return os.path.join(corner.folder, name), text


def waves(corner, name):
    return sim.read_columns(os.path.join(corner.folder, name, name + ".txt"), 8)


def crossings(t, v, level, rising):
    """Interpolated times at which v crosses level in one direction."""
    times = []
    for k in range(1, len(t)):
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            times.append(t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a))
    return times


def value_at(t, v, when):
    k = next((i for i in range(1, len(t)) if t[i] >= when), None)
    if k is None:
        raise sim.SimulationError("no sample at %g s" % when)
    return v[k - 1] + (when - t[k - 1]) * (v[k] - v[k - 1]) / (t[k] - t[k - 1])


def held(t, clock, diff, vdd, after):
    """Held differential sample 1 ns after each falling edge of a bank's clock, from time `after` on."""
    return [value_at(t, diff, edge + 1e-9) for edge in crossings(t, clock, vdd / 2, False) if edge > after]


def last_held(corner, name):
    t, ref, cks0, cks1, va, vb, cmp_, flag, lost = waves(corner, name)
    a = held(t, cks0, va, corner.vdd, 30e-9)
    b = held(t, cks1, vb, corner.vdd, 30e-9)
    if len(a) < 2 or len(b) < 2:
        raise sim.SimulationError("%s: too few held samples" % name)
    return a[-1], b[-1]


def edge_figures(corner, name):
    """Slowest 20-80 % CKS edge and the skew of the two sampling edges from REF."""
    t, ref, cks0, cks1, va, vb, cmp_, flag, lost = waves(corner, name)
    low, high = 0.2 * corner.vdd, 0.8 * corner.vdd
    slowest = 0.0
    for clock in (cks0, cks1):
        for a_level, b_level, rising in ((low, high, True), (high, low, False)):
            starts = [x for x in crossings(t, clock, a_level, rising) if x > 20e-9]
            ends = [x for x in crossings(t, clock, b_level, rising) if x > 20e-9]
            if not starts or not ends:
                raise sim.SimulationError("%s: no CKS edge" % name)
            start = starts[-1]
            end = min((x for x in ends if x > start), default=None)
            if end is None:
                raise sim.SimulationError("%s: unfinished CKS edge" % name)
            slowest = max(slowest, end - start)
    ref_edges = crossings(t, ref, 0.0, True)
    delays = []
    for clock in (cks0, cks1):
        fall = [x for x in crossings(t, clock, corner.vdd / 2, False) if x > 20e-9][-1]
        delays.append(fall - max(x for x in ref_edges if x < fall))
    return slowest, delays[1] - delays[0]


def window_figures(corner, name):
    """CMP rising edges and FLAG's first rise inside the window, REF_LOST after start-up, bank A's held samples."""
    t, ref, cks0, cks1, va, vb, cmp_, flag, lost = waves(corner, name)
    half = corner.vdd / 2
    end = T_RESET + T_WIN
    toggles = len([x for x in crossings(t, cmp_, half, True) if T_RESET < x <= end])
    flag_rises = [x for x in crossings(t, flag, half, True) if T_RESET < x <= end]
    cleared = crossings(t, lost, half, False)
    false_flag = 0
    if not cleared:
        false_flag = 1
    elif crossings(t, lost, half, True) and max(crossings(t, lost, half, True)) > cleared[0]:
        false_flag = 1
    samples = held(t, cks0, va, corner.vdd, T_RESET)
    return toggles, (flag_rises[0] - T_RESET if flag_rises else None), false_flag, samples


def run():
    corner = sim.Corner()
    workers = int(os.environ.get("TALLY_WORKERS", "2"))
    fine = 1.0 / F_VCO / 50

    # IN-LOCK PHASE: held samples at source phases 0 and 90 degrees give V = A sin(phase + phase0)
    calibration = [deck(corner, "phase0", F_VCO, 0.0, 60e-9, fine),
                   deck(corner, "phase90", F_VCO, math.pi / 2, 60e-9, fine)]
    sim.run_decks(calibration, workers)
    a0, b0 = last_held(corner, "phase0")
    a90, b90 = last_held(corner, "phase90")
    phase0 = math.atan2(a0 + b0, a90 + b90)
    amplitude = math.hypot(a0 + b0, a90 + b90) / 2
    if amplitude < 0.05:
        raise sim.SimulationError("held amplitude %.3f V: the banks do not sample" % amplitude)
    lock = -phase0
    print("phase fit: amplitude %.3f V, in-lock source phase %.3f rad" % (amplitude, lock), file=sys.stderr)

    # BEATS: start each beat so that the sample passes V_OS upwards about 20 ns after RST is released
    def beat_phase(beat):
        return lock + math.asin(0.45) - 2 * math.pi * beat * (T_RESET + 20e-9)

    long_step = 1.0 / F_VCO / 8
    jobs = [deck(corner, "quiet", F_VCO, lock, T_RESET + T_WIN, long_step),
            deck(corner, "beat10", F_VCO + 10e6, beat_phase(10e6), T_RESET + T_WIN, long_step),
            deck(corner, "beat20", F_VCO + 20e6, beat_phase(20e6), T_RESET + 0.9e-6, long_step),
            deck(corner, "ahead", F_VCO, lock + PHASE_STEP, 60e-9, fine),
            deck(corner, "behind", F_VCO, lock - PHASE_STEP, 60e-9, fine),
            deck(corner, "refstop", F_VCO, lock, 120e-9, 20e-12, stop_after=12, rst=False)]
    sim.run_decks(jobs, workers)

    # A_s from two decks of the same length either side of the in-lock phase
    a_ahead, b_ahead = last_held(corner, "ahead")
    a_behind, b_behind = last_held(corner, "behind")
    gain = ((a_ahead - a_behind) + (b_ahead - b_behind)) / 2 / (2 * PHASE_STEP)
    edge, skew = edge_figures(corner, "phase0")

    toggles, flag_time, false_quiet, samples = window_figures(corner, "quiet")
    if not samples:
        raise sim.SimulationError("quiet: no held samples in the window")
    toggles10, time10, false10, unused = window_figures(corner, "beat10")
    toggles20, time20, false20, unused = window_figures(corner, "beat20")
    print("beat toggles: 10 MHz %d, 20 MHz %d" % (toggles10, toggles20), file=sys.stderr)

    t, ref, cks0, cks1, va, vb, cmp_, flag, lost = waves(corner, "refstop")
    last_edge = crossings(t, ref, 0.0, True)[-1]
    lost_rises = [x for x in crossings(t, lost, corner.vdd / 2, True) if x > last_edge]
    if not lost_rises:
        raise sim.SimulationError("refstop: REF_LOST never rose")

    sim.report("as_v_per_rad", abs(gain))
    sim.report("cks_edge_ps", edge * 1e12)
    sim.report("cks_skew_ps", skew * 1e12)
    sim.report("lock_sample_mv", max(abs(x) for x in samples) * 1e3)
    sim.report("lock_toggles", toggles)
    sim.report("flag_quiet", 0 if flag_time is None else 1)
    sim.report("flag_10mhz", 0 if time10 is None else 1)
    if time10 is not None:
        sim.report("flag_time_10mhz_us", time10 * 1e6)
    sim.report("flag_20mhz", 0 if time20 is None else 1)
    if time20 is not None:
        sim.report("flag_time_20mhz_us", time20 * 1e6)
    sim.report("refdet_flag_ns", (lost_rises[0] - last_edge) * 1e9)
    sim.report("refdet_false", max(false_quiet, false10, false20))


if __name__ == "__main__":
    sim.main(run)
