"""fllacq bench: acquisition of the helper loop (FLL mode, R_Z not bypassed) from 50 MHz above or below 6.4 GHz.

Transistors: bgr, pfd, fllpump and lpf (BYP_H and PRE_H low). Stand-in: the oscillator and its divide-by-32 chain are
model/spice/vcodiv.spice, a phase integrator at f(VI)/32 whose sine drives a copy of tspcdiv4's two output inverters
(1.2 V CMOS, about 30 ps edges). f(VI) is a cubic fit of the oscillator's frequency measured in this run by the vco
bench's decks (bench/top.py: the vco and the tank's real next stages on transistors) at five VI points from
0.5 to 2.0 V, the helper loop's whole range, on the band that holds 6.4 GHz. VP is not in the fit: the gmpump is
off in FLL mode, so the filter holds VP at its bias.
Integration: trapezoidal with xmu = 0.45, a 50 ps step limit and trtol = 20. Plain trapezoidal steps of 100 ps on
nodes whose own time constant is a few ps leave an error that changes sign every step and hardly decays; the run
from below then stopped on a time step. Every longer step limit tried from below, with VREG's capacitor in place,
still stopped on a time step at vreg, ib or the CKR buffer's input (failure notes 105 and 130). With bgr feeding
fllpump, 100 ps steps still stopped under small equivalent changes (a 95 ps limit, at bgr's core; xmu = 0.4, at the
CKR buffer's input), so the limit is 50 ps, which ran through every such change from both sides and settles within
0.02 us of itself under them (failure note 220). ngspice's own trtol of 7 rejects about one time point in nine at
the edges; trtol = 20 rejects almost none and saves some 9 % of the Newton iterations.
Drive: R is a 200 MHz clock from a 50 ohm source with 50 ps edges through two sg13_lv inverters (the CKR buffer).
Bias: bgr from VDDH with EN on VDD feeds the fllpump's IB from IB5, as in the top, and its other outputs go into
18 kohm. Fed from an ideal 50 uA source, ib had only its diode's capacitance, and the run from below stopped on a
time step at ib on one machine where it ran through on another (failure note 219). VREG is 2.5 V through 0.5 ohm and
carries the ldo's own output capacitor (eight 50 pF cap_cmim plates), as in the top. Without that capacitor VREG's
only capacitance to ground is some 0.1 pF through the filter, a time constant of about 50 fs behind the 0.5 ohm, and
the run from below stopped on a time step at node vreg once the lpf had both its bypass dummies and its 1.15 scaling
(failure note 106). VC and VI start (.ic) where the fit gives 6.4 GHz + 50 MHz or 6.4 GHz - 50 MHz; a run lasts
6 us, 1 us past the 5 us limit, so that a loop which only passes through the band at 5 us, or cycles through it,
leaves it again before the end.
The longest stay inside +-1 MHz of a +-2 MHz cycle is a sixth of its period, so the 1 us tail shows any such cycle
up to 6 us long; the helper loop crosses over near 0.5 MHz.

Sweep and CI: the sweep (`make fllacq-sweep CORNER=typ`, --run sweep) finds the band, fits it and runs both sides,
each with the bench's deck and with the deck used before (100 ps, trtol 20), and writes doc/fllacq-sweep.md: the
sha256 of the covered blocks (bgr, pfd, fllpump, lpf and the oscillator decks' blocks), of the deck code (the
acquisition deck, the band's fit decks and the stand-in), of the constants and of the corner's header, the kit's
models and the simulator (record.corner_sums), every run's figures, how far the bench's deck moved them and
f(VI(t)) from the reference deck's, and the side whose bench deck settles later. CI (--run ci, the default) fails
unless every sum still matches that record and both of its bench-deck runs met the rows;
it then fits the recorded band from its own five decks and runs that one side. Each side's run costs about as much
as the other, so CI runs the one of the two that bounds fll_settle. CI's bench took 389 CPU s at typ beside other
work with the 50 ps deck (366.8 and 328.2 s with the 100 ps one), still over its 300 s (failure notes 131 and 220).

Figures:
  fll_settle_us   us   the run's settling time (in the sweep, the later of the two): the time of the last sample
                       with |f - 6.4 GHz| >= 1 MHz, f from the fit at VI(t), so f stays inside from there to the end
                       of the run (a run that ends outside that band fails the bench)
  fll_err_mhz     MHz  the run's |mean f - 6.4 GHz| over the last 1 us (5 to 6 us; in the sweep, the larger of the
                       two), the mean taken from the stand-in's phase (divided cycles counted over that microsecond,
                       times 32)
  fll_ki_mhz_per_v  MHz/V  slope of the fit at 6.4 GHz
"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cmlbias  # noqa: E402
import measure  # noqa: E402
import record  # noqa: E402
import sim  # noqa: E402
import top  # noqa: E402

TARGET_HZ = 6.4e9
OFFSET_HZ = 50e6
BAND_HZ = 1e6
SETTLE_LIMIT_S = 5e-6
DIVIDE = 32
STOP_US = 6.0
MEAN_US = 1.0
GRID = [top.VI_LOW + 0.375 * k for k in range(5)]
VI_CENTRE = 1.25
STEP_PS = 50
TRTOL = 20
REFERENCE = (100, 20)         # the deck before: 100 ps, trtol 20
SIDES = (("above", 1), ("below", -1))

# ldo output capacitor on VREG
LDO_LOAD = "".join("XCO%d vreg 0 cap_cmim w=183u l=183u\n" % k for k in range(1, 9))
# fllpump's IB from bgr's IB5
BIAS = cmlbias.bandgap(helper_pump="ib")

COVERED = ("bgr", "pfd", "fllpump", "lpf", "coil_pi", "vco", "vcobuf", "sspd", "div2q", "spinebuf", "div2h")
DECKS = ("acquisition", "fit", "vcodiv", "constants")
STAND_IN = "model/spice/vcodiv.spice"
RECORD = os.path.join(sim.ROOT, "doc", "fllacq-sweep.md")
RECORD_FILES = (["analog/%s.spice" % name for name in COVERED] + [STAND_IN] +
                ["bench/%s.py" % name for name in ("fllacq", "cmlbias", "measure", "record", "sim", "top")])


# FIT
def ends(corner, band):
    runs = top.measure_runs(corner, [(band, top.VI_LOW, top.VP_QUIESCENT), (band, top.VI_HIGH, top.VP_QUIESCENT)],
                            "end%d" % band)
    return [run["f_hz"] for run in runs]


def find_band(corner):
    """The band that holds 6.4 GHz nearest its centre, and each measured band's frequencies at VI = 0.5 and 2.0 V.

    A set bit lowers the frequency, so the search walks."""
    ranges = {}
    band = top.BANDS // 2
    while True:
        ranges[band] = ends(corner, band)
        low, high = sorted(ranges[band])
        if low <= TARGET_HZ <= high:
            break
        band += 1 if TARGET_HZ < low else -1
        if band < 0 or band >= top.BANDS or band in ranges:
            raise sim.SimulationError("no band holds 6.4 GHz at %s" % corner.name)
    low, high = sorted(ranges[band])
    neighbour = band + 1 if TARGET_HZ - low < high - TARGET_HZ else band - 1
    if 0 <= neighbour < top.BANDS:
        ranges[neighbour] = ends(corner, neighbour)
        n_low, n_high = sorted(ranges[neighbour])
        if n_low <= TARGET_HZ <= n_high and abs((n_low + n_high) / 2 - TARGET_HZ) < abs((low + high) / 2 - TARGET_HZ):
            band = neighbour
    return band, ranges[band]


def cubic_fit(freqs):
    """Cubic fit of f against VI - 1.25 V through the frequencies at GRID; fails unless they rise with VI."""
    if len(freqs) != len(GRID) or not all(math.isfinite(f) for f in freqs):
        raise sim.SimulationError("cubic_fit: need %d finite frequencies, got %r" % (len(GRID), freqs))
    if not all(b > a for a, b in zip(freqs, freqs[1:])):
        raise sim.SimulationError("f(VI) is not monotonic: %s" % ", ".join("%.4f GHz" % (f / 1e9) for f in freqs))
    k3, k2, k1, f0 = numpy.polyfit([vi - VI_CENTRE for vi in GRID], freqs, 3)
    return f0, k1, k2, k3


def fit_band(corner, band, end_freqs=None):
    """The fit on one band: the two end runs of the search, or two of its own, and three runs between."""
    points = GRID[1:-1] if end_freqs else GRID
    runs = top.measure_runs(corner, [(band, vi, top.VP_QUIESCENT) for vi in points], "grid%d" % band)
    freqs = [run["f_hz"] for run in runs]
    if end_freqs:
        freqs = [end_freqs[0]] + freqs + [end_freqs[1]]
    for vi, f in zip(GRID, freqs):
        print("band %d VI %.3f V: %.4f GHz" % (band, vi, f / 1e9), file=sys.stderr)
    try:
        return cubic_fit(freqs), freqs
    except sim.SimulationError as error:
        raise sim.SimulationError("band %d: %s" % (band, error))


def frequency(coefficients, vi):
    f0, k1, k2, k3 = coefficients
    x = vi - VI_CENTRE
    return f0 + k1 * x + k2 * x ** 2 + k3 * x ** 3


def vi_for(coefficients, target):
    """VI in [0.5, 2.0] V where the fit gives target, by bisection on the monotonic fit."""
    low, high = top.VI_LOW, top.VI_HIGH
    if not frequency(coefficients, low) <= target <= frequency(coefficients, high):
        raise sim.SimulationError("%.4g GHz is outside the band's fit" % (target / 1e9))
    for _ in range(60):
        middle = (low + high) / 2
        if frequency(coefficients, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def slope_at_target(coefficients):
    vi = vi_for(coefficients, TARGET_HZ)
    return (frequency(coefficients, vi + 1e-3) - frequency(coefficients, vi - 1e-3)) / 2e-3


# ACQUISITION
def bench_settings():
    return STEP_PS, TRTOL


def acquisition_deck(corner, coefficients, vi_start, settings=None):
    f0, k1, k2, k3 = coefficients
    step_ps, trtol = settings or bench_settings()
    body = """
VREGS vreg_s 0 2.5
RREG vreg_s vreg 0.5
{load}VDDS vdd 0 {vdd}
VDDH vddh 0 {vddh}
{bias}
VREF r0 0 pulse(0 {vdd} 10n 50p 50p 2.45n 5n)
RREF r0 r1 50
XR0 r2 r1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XR1 r2 r1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XR2 ckr r2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XR3 ckr r2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
VEN en 0 {vdd}
VLO lo 0 0
XOSC vi vp div vdd 0 vcodiv f0={f0} vi0={vi0} k1={k1} k2={k2} k3={k3}
XPFD vdd 0 ckr div en up dn pfd
XPUMP vreg vdd 0 up dn en vi ib fllpump
XLPF vreg 0 ip ii vp vi vc lo lo lpf
.ic v(vi)={vi} v(vc)={vi} v(xosc.ph)=0
.options method=trap xmu=0.45 trtol={trtol}
.tran 1n {stop}u 0 {step}p
""".format(load=LDO_LOAD, bias=BIAS, vdd=corner.vdd, vddh=corner.vddh, f0="%.10g" % f0, vi0=VI_CENTRE,
           k1="%.10g" % k1, k2="%.10g" % k2, k3="%.10g" % k3, vi=vi_start, stop=STOP_US, step=step_ps,
           trtol=trtol)
    control = """
run
linearize v(vi) v(xosc.ph)
wrdata acquisition.txt v(vi) v(xosc.ph)
rusage all
"""
    title = "helper-loop acquisition from VI %.4f V" % vi_start
    return sim.deck_text(corner, title, body, includes=[STAND_IN], control=control)


def settle_time(times, errors, band):
    """Time of the last sample at least band away from zero; fails when the last sample is outside."""
    if len(times) != len(errors) or len(times) < 2:
        raise sim.SimulationError("settle_time: need two equal sequences of at least two samples")
    if not all(math.isfinite(error) for error in errors):
        raise sim.SimulationError("settle_time: a frequency error is not finite")
    if abs(errors[-1]) >= band:
        raise sim.SimulationError("still %.4g MHz off at the end of the run, %.4g s" % (errors[-1] / 1e6, times[-1]))
    settle = times[0]
    for t, error in zip(times, errors):
        if abs(error) >= band:
            settle = t
    return settle


def read_run(folder):
    """A run's time, VI and phase columns; fails if it stopped short of the end."""
    times, vi, phase = sim.read_columns(os.path.join(folder, "acquisition.txt"), 2)
    if times[-1] < STOP_US * 1e-6 * 0.999:
        raise sim.SimulationError("%s stopped at %g s" % (folder, times[-1]))
    return times, vi, phase


def settle_and_error(folder, coefficients):
    times, vi, phase = read_run(folder)
    errors = [frequency(coefficients, v) - TARGET_HZ for v in vi]
    settle = settle_time(times, errors, BAND_HZ)
    start = times[-1] - MEAN_US * 1e-6
    k = min(range(len(times)), key=lambda i: abs(times[i] - start))
    mean = DIVIDE * (phase[-1] - phase[k]) / (times[-1] - times[k])
    return settle, mean - TARGET_HZ


def trace_difference(first, second, coefficients, tail_start):
    """Largest |f(VI) difference| of two runs, each (times, vi), over the whole run and from tail_start, the second
    run interpolated at the first one's times; fails unless both cover the same span."""
    (times_a, vi_a), (times_b, vi_b) = first, second
    for times, vi in (first, second):
        if len(times) != len(vi) or len(times) < 2:
            raise sim.SimulationError("trace_difference: need two equal sequences of at least two samples")
        if not all(math.isfinite(v) for v in vi) or any(b <= a for a, b in zip(times, times[1:])):
            raise sim.SimulationError("trace_difference: VI not finite or times not rising")
    if abs(times_a[0] - times_b[0]) > 1e-12 or abs(times_a[-1] - times_b[-1]) > 1e-3 * times_a[-1]:
        raise sim.SimulationError("trace_difference: the runs span %g to %g s and %g to %g s"
                                  % (times_a[0], times_a[-1], times_b[0], times_b[-1]))
    if not times_a[0] <= tail_start < times_a[-1]:
        raise sim.SimulationError("trace_difference: tail start %g s outside the run" % tail_start)
    other = numpy.interp(times_a, times_b, vi_b)
    gaps = [abs(frequency(coefficients, a) - frequency(coefficients, b)) for a, b in zip(vi_a, other)]
    return max(gaps), max(g for t, g in zip(times_a, gaps) if t >= tail_start)


def run_statistics(log):
    """The analysis time (s) and the transient's Newton iterations from a run's log, rusage all at its end."""
    found = {}
    for line in log.splitlines():
        for key, text in (("cpu", "Total analysis time (seconds) ="), ("iterations", "Transient iterations =")):
            if line.startswith(text):
                try:
                    found[key] = float(line[len(text):])
                except ValueError:
                    raise sim.SimulationError("unparsed run statistics line %r" % line)
    if set(found) != {"cpu", "iterations"} or not all(math.isfinite(v) and v > 0 for v in found.values()):
        raise sim.SimulationError("no analysis time or Newton iterations in the run's log")
    return found["cpu"], int(found["iterations"])


def log_statistics(folder):
    with open(os.path.join(folder, "ngspice.log"), errors="replace") as handle:
        return run_statistics(handle.read())


def run_met(settle, error):
    return settle < SETTLE_LIMIT_S and abs(error) < BAND_HZ


def slower_side(runs):
    """The side whose run settles later, then the larger |mean error|; runs maps a side to (settle, error)."""
    if set(runs) != {name for name, _ in SIDES}:
        raise sim.SimulationError("slower_side: need a run from each side, got %s" % ", ".join(sorted(runs)))
    return max(sorted(runs), key=lambda name: (runs[name][0], abs(runs[name][1])))


# SWEEP RECORD
def deck_code(corner, band):
    """The canonical text of the acquisition deck (fixed fit and start), of the band's fit decks, of the stand-in
    and of the constants that the recorded figures depend on (this bench's and those of the oscillator decks in
    bench/top.py, whose runs give the fit)."""
    acquisition = record.without_includes(acquisition_deck(corner, (6.4e9, 160e6, 0.0, 0.0), 1.0))
    fit = "".join(record.without_includes(top.oscillator_deck(corner, band, [(vi, top.VP_QUIESCENT)],
                                                              top.SOLVER_SETTINGS[0])) for vi in GRID)
    with open(os.path.join(sim.ROOT, STAND_IN)) as handle:
        stand_in = handle.read()
    constants = (record.constants_text(sys.modules[__name__], "fllacq") +
                 record.constants_text(top, "vco", leave_out=top.RECORD_LOOP + top.RECORD_LEFT_OUT))
    return {"acquisition": acquisition, "fit": fit, "vcodiv": stand_in, "constants": constants}


def netlist_sums(netlist, decks):
    """sha256 of each covered block in the netlist and of each deck text."""
    sums = {name: record.sha256(record.subckt_text(netlist, name, repeats=True)) for name in COVERED}
    sums.update({name: record.sha256(decks[name]) for name in DECKS})
    return sums


def check_sums(recorded, current, corner_name):
    record.check_sums(recorded, current, "fllacq", corner_name)


SUMS_HEAD = "| netlist, deck or file | sha256 |"
FIT_HEAD = "| band | " + " | ".join("f at VI %.3f V (GHz)" % vi for vi in GRID) + " | slope at 6.4 GHz (MHz/V) |"
RUNS_HEAD = ("| side | deck | step limit (ps) | trtol | VI start (V) | settled (us) | mean error (MHz) | CPU (s) | "
             "Newton iterations | row |")
MOVED_HEAD = ("| side | settling moved (us) | mean error moved (MHz) | largest f difference (MHz) | "
              "largest in the last 1 us (MHz) |")
CI_HEAD = "| CI runs the side | settled (us) |"
RECORD_NOTE = """# Helper-loop acquisition sweep

This record is written by the fllacq bench's sweep run (bench/fllacq.py, `make fllacq-sweep CORNER=typ`) and is not
edited by hand.

The sweep fits f(VI) on the band that holds 6.4 GHz, as the bench does, and runs the 6 us acquisition from 50 MHz
above and from 50 MHz below on the schematic netlists of bgr, pfd, fllpump and lpf and of the oscillator decks'
blocks.
Each side runs the bench's deck and, where the bench's step limit or trtol differs from the deck used before
(100 ps, trtol 20), that reference deck too. A run's row is met when it settles within 1 MHz of 6.4 GHz before 5 us
and its mean error over the last microsecond is under 1 MHz. The moved figures are the bench deck's less the
reference deck's from the same side, and the f differences compare f(VI(t)) of the two runs over the whole run and
over its last microsecond.

CI's fllacq bench runs the side whose bench deck settles later. It fails when a bench deck's run of the record
missed or failed, or when a sha256 sum of the corner's section differs from its own run. The sums cover:
- the netlists of bgr, pfd, fllpump and lpf, and of the oscillator decks' blocks (coil_pi, vco, vcobuf, sspd, div2q,
  spinebuf and div2h), which set the stand-in's f(VI);
- the acquisition deck's code for a fixed fit and start, the fit decks' code on the recorded band and the stand-in
  (vcodiv);
- the constants of the fllacq bench (offset, band, limits, run length, fit grid, step and trtol settings, sides) and
  of the oscillator decks (labelled vco), leaving out the record's own path, note and table heads;
- the corner's header with the files it includes, every path written from a label so that runs in different
  folders agree, the kit's model files that it loads (their contents), and ngspice's version with signoff's
  start-up file and the compiled models that it loads.
"""
DECK_LABELS = ("bench", "reference")


def render_section(corner_name, commit, changed, sums, band, freqs, slope, runs, moved, ci_side):
    """The record's section of one corner, as lines; runs are (side, label, settings, vi, settle, error, cpu,
    iterations) or
    (side, label, settings, vi, failure text), moved maps a side to its four differences, ci_side is (side,
    settling time in us) or None."""
    lines = ["## %s" % corner_name, ""]
    where = "Run on commit %s, schematic netlists." % commit
    if changed:
        where += " The run had uncommitted changes to %s." % ", ".join(changed)
    lines += [where, "", SUMS_HEAD, "|---|---|"]
    lines += ["| %s | %s |" % (name, sums[name]) for name in COVERED + DECKS + record.CORNER_SUMS]
    lines += ["", FIT_HEAD, "|---" * (len(GRID) + 2) + "|"]
    lines += ["| %d | %s | %.2f |" % (band, " | ".join("%.4f" % (f / 1e9) for f in freqs), slope / 1e6)]
    lines += ["", RUNS_HEAD, "|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        side, label, (step, trtol), vi = run[:4]
        head = "| %s | %s | %d | %g | %.4f |" % (side, label, step, trtol, vi)
        if len(run) == 5:
            reason = run[4].splitlines()[0].replace("|", "/") if run[4].strip() else "no reason"
            lines.append(head + " failed: %s | | | | missed |" % reason)
        else:
            settle, error, cpu, iterations = run[4:]
            lines.append(head + " %.3f | %.4f | %.0f | %d | %s |" % (settle * 1e6, error / 1e6, cpu, iterations,
                                                                   "met" if run_met(settle, error) else "missed"))
    if moved:
        lines += ["", MOVED_HEAD, "|---|---|---|---|---|"]
        for side, _ in SIDES:
            if side in moved:
                settle, error, whole, tail = moved[side]
                lines.append("| %s | %+.3f | %+.4f | %.3f | %.4f |" % (side, settle * 1e6, error / 1e6, whole / 1e6,
                                                                      tail / 1e6))
    if ci_side:
        lines += ["", CI_HEAD, "|---|---|", "| %s | %.3f |" % ci_side]
    return lines + [""]


def parse_section(lines, corner_name):
    """The sha256 sums, the band and CI's side of one corner's section; fails where a bench deck's run missed or
    failed."""
    where = "fllacq sweep record at %s" % corner_name
    sums = record.read_sums(lines, SUMS_HEAD, COVERED + DECKS + record.CORNER_SUMS, where)
    rows = record.table_rows(lines, FIT_HEAD, where)
    if len(rows) != 1 or not rows[0][0].isdigit() or not 0 <= int(rows[0][0]) < top.BANDS:
        raise sim.SimulationError("%s: garbled fit row %s" % (where, rows))
    band = int(rows[0][0])
    sides = {}
    for row in record.table_rows(lines, RUNS_HEAD, where):
        if len(row) != 10 or row[0] not in dict(SIDES) or row[1] not in DECK_LABELS:
            raise sim.SimulationError("%s: garbled run row %s" % (where, row))
        if row[1] == "bench":
            if row[0] in sides:
                raise sim.SimulationError("%s: two bench runs from %s" % (where, row[0]))
            if row[2:4] != ["%d" % STEP_PS, "%g" % TRTOL]:
                raise sim.SimulationError("%s: the bench run from %s is not this bench's deck (%s ps, trtol %s)"
                                          % (where, row[0], row[2], row[3]))
            sides[row[0]] = row
    runs = {}
    for side, _ in SIDES:
        if side not in sides:
            raise sim.SimulationError("%s: no bench run from %s" % (where, side))
        row = sides[side]
        if row[9] != "met":
            raise sim.SimulationError("%s: the bench run from %s %s (%s)" % (where, side, row[9], row[5]))
        try:
            runs[side] = (float(row[5]) * 1e-6, float(row[6]) * 1e6)
        except ValueError:
            raise sim.SimulationError("%s: garbled run row %s" % (where, row))
        if not run_met(*runs[side]):
            raise sim.SimulationError("%s: the bench run from %s reads met but is not" % (where, side))
    rows = record.table_rows(lines, CI_HEAD, where)
    if len(rows) != 1 or len(rows[0]) != 2 or rows[0][0] not in dict(SIDES):
        raise sim.SimulationError("%s: garbled CI side %s" % (where, rows))
    if slower_side(runs) != rows[0][0]:
        raise sim.SimulationError("%s: CI side %s is not the slower of the runs" % (where, rows[0][0]))
    return {"sums": sums, "band": band, "side": rows[0][0]}


def read_record(path, corner_name):
    return parse_section(record.read_section(path, corner_name, "fllacq"), corner_name)


def write_record(path, corner_name, section):
    record.write_section(path, corner_name, section, RECORD_NOTE)


def current_sums(corner, band):
    """Every sum of the record, as this run gives it."""
    with open(corner.netlist) as handle:
        sums = netlist_sums(handle.read(), deck_code(corner, band))
    sums.update(record.corner_sums(corner))
    return sums


# RUNS
def run_or_error(job):
    try:
        sim.run_deck(*job)
        return None
    except sim.SimulationError as error:
        return str(error)


def run_sweep(corner):
    commit, changed = record.git_commit(RECORD_FILES)
    band, end_freqs = find_band(corner)
    coefficients, freqs = fit_band(corner, band, end_freqs)
    slope = slope_at_target(coefficients)
    starts = {side: vi_for(coefficients, TARGET_HZ + sign * OFFSET_HZ) for side, sign in SIDES}

    # EACH SIDE, BENCH AND REFERENCE DECKS
    settings = {"bench": bench_settings(), "reference": REFERENCE}
    labels = DECK_LABELS if settings["bench"] != settings["reference"] else ("bench",)
    cases = [(side, label) for side, _ in SIDES for label in labels]
    jobs = [(os.path.join(corner.folder, "acquire_%s_%s" % case),
             acquisition_deck(corner, coefficients, starts[case[0]], settings[case[1]])) for case in cases]
    workers = max(1, min(int(os.environ.get("TALLY_WORKERS", "1")), len(jobs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(run_or_error, jobs))
    figures, traces, failed, runs = {}, {}, {}, []
    for case, (folder, _), outcome in zip(cases, jobs, outcomes):
        side, label = case
        head = (side, label, settings[label], starts[side])
        try:
            if outcome is not None:
                raise sim.SimulationError(outcome)
            figures[case] = settle_and_error(folder, coefficients)
            times, vi, _ = read_run(folder)
            traces[case] = (times, vi)
            cpu, iterations = log_statistics(folder)
        except sim.SimulationError as error:
            failed[case] = str(error)
            runs.append(head + (str(error),))
            continue
        settle, error = figures[case]
        print("%s, %s deck: VI start %.4f V, settled %.3f us, mean error %.4f MHz, %.0f s, %d Newton iterations"
              % (side, label, starts[side], settle * 1e6, error / 1e6, cpu, iterations), file=sys.stderr)
        runs.append(head + (settle, error, cpu, iterations))

    moved = {}
    for side, _ in SIDES:
        ours, reference = (side, "bench"), (side, "reference")
        if ours in figures and reference in figures:
            whole, tail = trace_difference(traces[ours], traces[reference], coefficients,
                                           (STOP_US - MEAN_US) * 1e-6)
            moved[side] = (figures[ours][0] - figures[reference][0], figures[ours][1] - figures[reference][1],
                           whole, tail)
    ours = {side: figures[(side, "bench")] for side, _ in SIDES if (side, "bench") in figures}
    ci_side = None
    if len(ours) == len(SIDES) and all(run_met(*value) for value in ours.values()):
        side = slower_side(ours)
        ci_side = (side, ours[side][0] * 1e6)

    # RECORD
    write_record(RECORD, corner.name, render_section(corner.name, commit, changed, current_sums(corner, band), band,
                                                     freqs, slope, runs, moved, ci_side))
    print("sweep record written for %s on %s" % (corner.name, commit), file=sys.stderr)
    if failed:
        raise sim.SimulationError("sweep runs failed (recorded): %s" % "; ".join(
            "%s, %s deck: %s" % (case[0], case[1], text.splitlines()[0]) for case, text in sorted(failed.items())))

    # FIGURES: the bench decks of both sides
    sim.report("fll_settle_us", max(value[0] for value in ours.values()) * 1e6)
    sim.report("fll_err_mhz", abs(measure.farthest([value[1] for value in ours.values()])) / 1e6)
    sim.report("fll_ki_mhz_per_v", slope / 1e6)


def run_ci(corner):
    recorded = read_record(RECORD, corner.name)
    check_sums(recorded["sums"], current_sums(corner, recorded["band"]), corner.name)
    side = recorded["side"]
    print("sweep record at %s: the covered blocks, the deck code, the constants, the header, the kit's models and "
          "the simulator match; band %d, the run from %s" % (corner.name, recorded["band"], side), file=sys.stderr)
    coefficients, _ = fit_band(corner, recorded["band"])
    sign = dict(SIDES)[side]
    vi = vi_for(coefficients, TARGET_HZ + sign * OFFSET_HZ)
    folder = os.path.join(corner.folder, "acquire_%s" % side)
    sim.run_decks([(folder, acquisition_deck(corner, coefficients, vi))])
    settle, error = settle_and_error(folder, coefficients)
    cpu, iterations = log_statistics(folder)
    print("%s: VI start %.4f V, settled %.3f us, mean error %.4f MHz, %.0f s, %d Newton iterations"
          % (side, vi, settle * 1e6, error / 1e6, cpu, iterations), file=sys.stderr)
    sim.report("fll_settle_us", settle * 1e6)
    sim.report("fll_err_mhz", abs(error) / 1e6)
    sim.report("fll_ki_mhz_per_v", slope_at_target(coefficients) / 1e6)


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", choices=("ci", "sweep"), default="ci")
    arguments = parser.parse_args()
    corner = sim.Corner()
    if arguments.run == "sweep":
        run_sweep(corner)
    else:
        run_ci(corner)


if __name__ == "__main__":
    sim.main(run)
