"""Logic bench: tally_logic closed around the real-number plant (tb/tally_logic_bench.sv, built by Verilator), the
Icarus reset test (tb/tally_logic_tb.sv), and a reset before the clock with a fixed random stimulus traced in Icarus
and in Verilator (tb/tally_logic_trace.sv).

No analog block takes part; no corner bears on it. The plant's parameters are the model's design values
(tests/cases/plant_design.params) with the bench's own test conditions on top: the band grid shifted across one
band step, straight bands at each corner's band step with 6.4 GHz at every tenth of a step out to half a step,
whole grids that miss 6.4 GHz, bands whose f(VI) bends, a late PG, warm starts placed on the 31st and 33rd harmonics,
and a lock detector stuck, glitching or chattering. They are conditions to test the logic under, not fitted figures.
Figures: failures (cases with a failed check, each named on stderr; a trace mode whose Icarus and Verilator cycles
differ counts as one), reset_unknowns (outputs unknown in Icarus in or after reset, the reset test's and the traces'),
lock_time_us (the cold start at design values), worst_lock_us (the latest LOCK of every cold start, each printed on
stderr), lock_off_mhz (the most that the tank was off 6.4 GHz with LOCK high, outside a bench move's grace, over the
cases with a working detector) and fault_lock_off_mhz (the same over the cases with a faulty one).
"""

import math
import os
import re
import subprocess
import sys

import sim
import testbench

RTL = ["tally_pkg.sv", "tally_sync.sv", "tally_reset.sv", "tally_hold.sv", "tally_meter.sv", "tally_logic.sv"]

F_TARGET = 6.4e9
LOCK_BAND = 3
GRID_OFFSETS_MHZ = (-50.0, -25.0, -12.5, 12.5, 25.0, 50.0)
# Every band below 6.4 GHz: the search ends on band 0 and the helper loop rails VI.
SLOW_GRID_MHZ = -700.0
PG_LATE_S = 12e-6
# vimon's HI just above the lock point of band 3, so that a drift of 20 MHz in lock crosses it
VIMON_HI_LOW = 1.4
SWEEP_PHASES_NS = (0.0, 0.05, 5.0, 9.95)

# STRAIGHT BANDS AT EACH CORNER'S STEP
# The band step that the vco bench gives at each corner ((fmax - fmin) / (7 + span_min_steps) from its figures in the
# clean-clone CI on fc1491c), and the least span that the oscillator rows allow, 1.2 steps between vimon's
# worst-case thresholds. Eight straight bands one step apart, held flat beyond the thresholds as the plant holds
# every table, and 6.4 GHz placed above band 3's middle by each tenth of a step from -0.5 to +0.5; at half a step it
# sits some 0.1 V inside vimon's window. Each placement runs at the bench's pump trim 3 and at the operating trim
# 01, whose weaker loop pulls in less at CHECK.
CORNER_STEPS_HZ = (("typ", 100e6), ("ss", 114e6), ("ff", 87e6))
STRAIGHT_SPAN_STEPS = 1.2
STRAIGHT_VI_ENDS = (0.63, 1.87)
STRAIGHT_PLACEMENTS = tuple(n / 10.0 for n in range(-5, 6))
DETECTOR_FAULTS = ("stuck_low", "stuck_high", "glitch", "chatter")
COLD_CASES = ("cold", "grid", "bent")

# BENT BANDS
# The oscillator rows allow a band step of 100 MHz and a span of 1.2 steps between vimon's worst-case thresholds
# (the design bands' table ends), each band overlapping the next by 20 % of a step there. The bent bands take
# exactly that: f(VI) = f_lo + 1.2 step g(x) over the thresholds, with x = ((VI - V_LO) / (V_HI - V_LO))^k and
# g(x) = x - sin(2 pi x) / (2 pi), so the slope falls to zero at both thresholds as a varactor's C-V step ends, and
# k moves the bend off mid-window. Beyond the thresholds
# f(VI) runs on at a tenth of the mean slope to the table's ends. 6.4 GHz is placed at each tenth of a band step.
BENT_STEP_HZ = 100e6
BENT_SPAN_STEPS = 1.2
BENT_SKEWS = (1.0, 2.0)
BENT_PLACEMENTS = 10
BENT_VI_ENDS = (0.45, 2.05)
BENT_INNER = 6  # table points between the thresholds, the thresholds included


def band_points(pairs, band):
    """(VI, f) points of one band, in the file's order."""
    table = dict(pairs)
    count = int(float(table["osc_points_%d" % band]))
    return [(float(table["osc_vi_%d_%d" % (band, k)]), float(table["osc_f_%d_%d" % (band, k)]))
            for k in range(count)]


def vi_for(points, frequency):
    """VI that gives frequency on a band's piecewise-linear f(VI); None outside the band."""
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if min(f0, f1) <= frequency <= max(f0, f1) and f1 != f0:
            return v0 + (frequency - f0) * (v1 - v0) / (f1 - f0)
    return None


def shifted(pairs, offset_hz=0.0, changes=None):
    """The parameters with every band moved by offset_hz and the named values replaced."""
    out = []
    for name, text in pairs:
        if re.match(r"^osc_f_\d_\d+$", name):
            text = "%.6e" % (float(text) + offset_hz)
        if changes and name in changes:
            text = "%.6e" % changes[name]
        out.append((name, text))
    return out


def bent_curve(k, v_lo, v_hi, points=BENT_INNER):
    """(VI, f - f_lo) points of one bent band, thresholds and table ends included."""
    span = BENT_SPAN_STEPS * BENT_STEP_HZ
    tail = 0.1 * span / (v_hi - v_lo)
    rows = [(BENT_VI_ENDS[0], -tail * (v_lo - BENT_VI_ENDS[0]))]
    for n in range(points):
        v = v_lo + (v_hi - v_lo) * n / (points - 1)
        x = ((v - v_lo) / (v_hi - v_lo)) ** k
        rows.append((v, span * (x - math.sin(2.0 * math.pi * x) / (2.0 * math.pi))))
    rows.append((BENT_VI_ENDS[1], span + tail * (BENT_VI_ENDS[1] - v_hi)))
    return rows


def bent(pairs, k, placement):
    """The design parameters with every band bent by skew k, band 3 holding 6.4 GHz at mid-window shifted by
    placement band steps, bands 100 MHz apart."""
    design = band_points(pairs, LOCK_BAND)
    v_lo, v_hi = design[0][0], design[-1][0]
    curve = bent_curve(k, v_lo, v_hi)
    v_mid = 0.5 * (v_lo + v_hi)
    f_mid = f_at(curve, v_mid)
    out = [(n, t) for n, t in pairs if not re.match(r"^osc_(points|vi|f)_\d", n)]
    for band in range(8):
        f_lo = F_TARGET - f_mid + (LOCK_BAND - band + placement) * BENT_STEP_HZ
        out.append(("osc_points_%d" % band, "%d" % len(curve)))
        for n, (v, f) in enumerate(curve):
            out.append(("osc_vi_%d_%d" % (band, n), "%.6f" % v))
            out.append(("osc_f_%d_%d" % (band, n), "%.6e" % (f_lo + f)))
    return out


def straight(pairs, step_hz, span_steps, placement):
    """The design parameters with eight straight bands step_hz apart, each spanning span_steps over vimon's
    worst-case thresholds, and 6.4 GHz placement steps above band 3's middle."""
    v_lo, v_hi = STRAIGHT_VI_ENDS
    out = [(n, t) for n, t in pairs if not re.match(r"^osc_(points|vi|f)_\d", n)]
    half = 0.5 * span_steps * step_hz
    for band in range(8):
        middle = F_TARGET + (LOCK_BAND - band - placement) * step_hz
        out.append(("osc_points_%d" % band, "2"))
        for n, (v, f) in enumerate(((v_lo, middle - half), (v_hi, middle + half))):
            out.append(("osc_vi_%d_%d" % (band, n), "%.6f" % v))
            out.append(("osc_f_%d_%d" % (band, n), "%.6e" % f))
    return out


def f_at(rows, v):
    """f of a piecewise-linear (VI, f) table at v."""
    for (v0, f0), (v1, f1) in zip(rows, rows[1:]):
        if v0 <= v <= v1:
            return f0 + (v - v0) * (f1 - f0) / (v1 - v0)
    raise sim.SimulationError("VI %.3f V outside the bent table" % v)


def cases(pairs):
    """(name, bench case, parameters, plusargs) of every case."""
    lock_vi = vi_for(band_points(pairs, LOCK_BAND), F_TARGET)
    low_vi = vi_for(band_points(pairs, LOCK_BAND + 2), F_TARGET - 200e6)
    high_vi = vi_for(band_points(pairs, LOCK_BAND - 2), F_TARGET + 200e6)
    if None in (lock_vi, low_vi, high_vi):
        raise sim.SimulationError("the design grid does not place 6.4, 6.2 and 6.6 GHz where the cases need them")
    warm = {"warm_band": LOCK_BAND, "preset_vi": lock_vi}
    listed = [
        ("cold_start", "cold", pairs, {}),
        ("warm_start", "warm", pairs, warm),
        ("relock", "relock", pairs, {}),
        ("loss_in_bias", "loss_bias", pairs, {}),
        ("loss_in_search", "loss_search", pairs, {}),
        ("loss_in_fll", "loss_fll", pairs, {}),
        ("loss_in_locked", "loss_locked", pairs, {}),
        ("harmonic_31", "harmonic", pairs, {"warm_band": LOCK_BAND + 2, "preset_vi": low_vi}),
        ("harmonic_33", "harmonic", pairs, {"warm_band": LOCK_BAND - 2, "preset_vi": high_vi}),
        ("harmonic_31_override", "harmonic", pairs,
         {"warm_band": LOCK_BAND + 2, "preset_vi": low_vi, "override": 1}),
        ("harmonic_33_override", "harmonic", pairs,
         {"warm_band": LOCK_BAND - 2, "preset_vi": high_vi, "override": 1}),
        ("harmonic_retries", "harmonic_retries", pairs, {}),
        ("drift_one_band", "drift", pairs, {}),
        ("drift_beyond_two_bands", "drift_far", pairs, {}),
        ("recentre_in_lock", "recentre", shifted(pairs, changes={"vimon_hi": VIMON_HI_LOW}), {}),
    ]
    for offset in GRID_OFFSETS_MHZ:
        listed.append(("grid_%+.1f_mhz" % offset, "grid", shifted(pairs, offset * 1e6), {}))
    listed += [
        ("calibration_fails", "cal_fail", shifted(pairs, SLOW_GRID_MHZ * 1e6), {}),
        ("pg_time_out", "pg_timeout", shifted(pairs, changes={"ldo_pg_delay": PG_LATE_S}), {}),
        ("override_off_band", "override_miss", pairs, {"warm_band": 7}),
        ("illegal_state", "illegal", pairs, warm),
        ("bad_writes", "bad_writes", pairs, {}),
        ("window_rewrite", "window_rewrite", pairs, warm),
        ("late_flag", "late_flag", pairs, warm),
        ("meter_abort", "meter_abort", pairs, {}),
        ("override_in_search", "override_in_search", pairs, warm),
    ]
    listed += [
        ("window_in_search", "window_in_search", pairs, {}),
        ("window_in_check", "window_in_check", pairs, {}),
    ]
    for k in BENT_SKEWS:
        for n in range(BENT_PLACEMENTS):
            listed.append(("bent_k%.0f_at_%.1f" % (k, n / BENT_PLACEMENTS), "bent",
                           bent(pairs, k, n / BENT_PLACEMENTS), {}))
    for phase in SWEEP_PHASES_NS:
        listed.append(("ref_lost_at_%.2f_ns" % phase, "phase_sweep", pairs, dict(warm, phase_ns=phase)))
    for corner, step in CORNER_STEPS_HZ:
        for placement in STRAIGHT_PLACEMENTS:
            bands = straight(pairs, step, STRAIGHT_SPAN_STEPS, placement)
            listed.append(("grid_%s_at_%+.1f" % (corner, placement), "grid", bands, {}))
            listed.append(("grid_%s_trim01_at_%+.1f" % (corner, placement), "grid", bands, {"trim_field": 0}))
    for fault in DETECTOR_FAULTS:
        listed.append(("detector_%s" % fault, "detector", pairs, {"detector": fault, "trim_field": 0}))
    return listed


def compile_bench(folder, sources, image, log):
    with open(log, "w") as out:
        command = ["iverilog", "-g2012", "-Wall", "-I", os.path.join(sim.ROOT, "tb"), "-o", image]
        if subprocess.call(command + sources, stdout=out, stderr=subprocess.STDOUT) != 0:
            raise sim.SimulationError("iverilog failed, see %s" % log)


def verilate(folder, top, sources, log):
    """The binary of a Verilator build of top, one job, in its own folder under folder."""
    objects = os.path.join(folder, top + "_obj")
    with open(log, "w") as out:
        command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module",
                   top, "--Mdir", objects, "-j", "1", "-I" + os.path.join(sim.ROOT, "tb")] + sources
        if subprocess.call(command, stdout=out, stderr=subprocess.STDOUT, cwd=folder) != 0:
            raise sim.SimulationError("verilator failed, see %s" % log)
    return os.path.join(objects, "V" + top)


def worst_lock(times):
    """(case, lock time) of the latest lock among {case: lock time, us}; none fails."""
    if not times:
        raise sim.SimulationError("no cold start printed a lock time")
    name = max(sorted(times), key=lambda case: times[case])
    return name, times[name]


def reset_test(folder):
    image = os.path.join(folder, "tally_logic_tb.vvp")
    sources = [os.path.join(sim.ROOT, "rtl", name) for name in RTL]
    sources.append(os.path.join(sim.ROOT, "tb", "tally_logic_tb.sv"))
    log = os.path.join(folder, "tally_logic_tb.log")
    compile_bench(folder, sources, image, log)
    with open(log, "a") as out:
        if subprocess.call(["vvp", "-n", image], cwd=folder, stdout=out, stderr=subprocess.STDOUT) != 0:
            raise sim.SimulationError("vvp failed, see %s" % log)
    with open(log) as handle:
        return testbench.read_score(handle.read())


TRACE_TOP = "tally_logic_trace"
TRACE_MODES = ("low_from_start", "pulse_from_start", "pulse_before_clock")
TRACE_LINE = re.compile(r"^\d+ [01xz]{23} \d+$")
TRACE_SCORE = re.compile(r"^trace (\S+) failures = (\d+)$")


def read_trace(text, mode):
    """(cycle lines, failed checks, unknown outputs) of one trace run; the score line must name the mode."""
    lines = [line.strip() for line in text.splitlines()]
    cycles = [line for line in lines if TRACE_LINE.match(line)]
    scores = [m for m in (TRACE_SCORE.match(line) for line in lines) if m]
    unknowns = [int(m.group(1)) for m in (re.match(r"^unknowns = (\d+)$", line) for line in lines) if m]
    if len(scores) != 1 or scores[0].group(1) != mode or len(unknowns) != 1 or not cycles:
        raise sim.SimulationError("trace output of mode %s not understood" % mode)
    return cycles, int(scores[0].group(2)), unknowns[0]


def trace_mismatches(first, second):
    """Cycles at which two traces differ, a cycle missing from one of them included."""
    return sum(1 for a, b in zip(first, second) if a != b) + abs(len(first) - len(second))


def trace_test(folder):
    """Reset before the clock and the same stimulus in Icarus and in Verilator: (unknown outputs in Icarus,
    names of the modes that failed a check or whose traces differ)."""
    sources = [os.path.join(sim.ROOT, "rtl", name) for name in RTL]
    sources.append(os.path.join(sim.ROOT, "tb", TRACE_TOP + ".sv"))
    image = os.path.join(folder, TRACE_TOP + ".vvp")
    compile_bench(folder, sources, image, os.path.join(folder, "trace.icarus.build.log"))
    binary = verilate(folder, TRACE_TOP, sources, os.path.join(folder, "trace.verilator.build.log"))
    unknowns, missed = 0, []
    for mode in TRACE_MODES:
        runs = {}
        for simulator, command in (("icarus", ["vvp", "-n", image]), ("verilator", [binary])):
            log = os.path.join(folder, "trace_%s.%s.log" % (mode, simulator))
            with open(log, "w") as out:
                if subprocess.call(command + ["+mode=%s" % mode], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT) != 0:
                    raise sim.SimulationError("%s failed in trace mode %s, see %s" % (simulator, mode, log))
            with open(log) as handle:
                runs[simulator] = read_trace(handle.read(), mode)
        differ = trace_mismatches(runs["icarus"][0], runs["verilator"][0])
        unknowns += runs["icarus"][2]
        print("trace %s: %d cycles, %d differ between Icarus and Verilator, %d and %d failed checks, %d unknown "
              "outputs in Icarus" % (mode, len(runs["icarus"][0]), differ, runs["icarus"][1], runs["verilator"][1],
                                     runs["icarus"][2]), file=sys.stderr)
        if differ or runs["icarus"][1] or runs["verilator"][1]:
            missed.append("trace_" + mode)
    return unknowns, missed


def run():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(sim.ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)

    unknowns, passed, failed = reset_test(folder)
    trace_unknowns, missed = trace_test(folder)

    sources = [os.path.join(sim.ROOT, "rtl", name) for name in RTL]
    sources += [os.path.join(sim.ROOT, "model", "sv", name) for name in testbench.PLANT]
    sources.append(os.path.join(sim.ROOT, "tb", "tally_logic_bench.sv"))
    binary = verilate(folder, "tally_logic_bench", sources, os.path.join(folder, "tally_logic_bench.build.log"))
    design = testbench.read_params(os.path.join(sim.ROOT, testbench.DESIGN))
    lock_times, lock_off, fault_lock_off = {}, 0.0, 0.0
    for name, bench_case, pairs, plusargs in cases(design):
        failures, text = testbench.run_case(folder, binary, name, bench_case, pairs, plusargs)
        if failures:
            missed.append(name)
        if bench_case == "detector":
            fault_lock_off = max(fault_lock_off, testbench.read_figure(text, "lock_off_mhz"))
        else:
            lock_off = max(lock_off, testbench.read_figure(text, "lock_off_mhz"))
        if bench_case in COLD_CASES:
            lock_times[name] = testbench.read_lock_time(text)
            print("lock time: %s %.3f us" % (name, lock_times[name]), file=sys.stderr)
    if failed:
        missed.append("reset_test")
    for name in missed:
        print("failing case: %s" % name, file=sys.stderr)
    latest, worst = worst_lock(lock_times)
    print("latest lock: %s" % latest, file=sys.stderr)
    sim.report("failures", len(missed))
    sim.report("reset_unknowns", unknowns + trace_unknowns)
    sim.report("lock_time_us", lock_times["cold_start"])
    sim.report("worst_lock_us", worst)
    sim.report("lock_off_mhz", lock_off)
    sim.report("fault_lock_off_mhz", fault_lock_off)
    sim.report("tb_passed", passed)
    sim.report("tb_failed", failed)


if __name__ == "__main__":
    sim.main(run)
