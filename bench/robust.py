"""make robust: every CI deck of over a CPU minute rerun under three small equivalent changes (bench/perturb.py).

The CI benches are the [[bench]] entries of signoff/tally-lock.toml that a row (not a stretch row) judges, at each
corner that such a row runs them; a bench with no_corners runs no transistor deck, and a plain-deck bench runs one
short deck outside bench/sim.py, so both are left out with their reasons.
Each bench first runs whole at each of its corners as CI runs it (the baseline, `signoff sim ... --out
build/robust/CORNER/BENCH/baseline`), and every deck's run is noted beside it (perturb.NOTE). The transient decks
whose baseline took over OVER_CPU_S of CPU (ngspice's own rusage, user and system, summed over the deck's runs) are
that bench's long decks. The bench then runs whole once for each change, with the change applied to every transient
deck of its baseline, so that the short decks from which a long deck takes its preset (the loop's band decks, whose
fixed step sets the tank's frequency as the long deck's does) change with it; its figures are compared with the
baseline's against TOLERANCES. Bench runs go side by side, --jobs at a
time, and each runs one ngspice at a time on one thread (TALLY_WORKERS=1, OMP_NUM_THREADS=1); at ss and ff the loop
bench runs its two runs side by side whatever TALLY_WORKERS, so with it --jobs runs can hold one ngspice more.

A miss is a long deck that did not run to its end (an aborted run, a change that could not be applied), any other
changed deck that aborted, a bench run that failed, a figure that moved past its tolerance, is missing from one of the two runs or has no tolerance. The
table goes to stdout and to build/robust/robust.md; --record writes it to doc/robust.md as well, and only for the
whole set of benches and corners. The exit code is 1 on any miss.
"""

import argparse
import fnmatch
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, wait

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import perturb  # noqa: E402
import sim  # noqa: E402

CONFIG = "signoff/tally-lock.toml"
OUT = "build/robust"
RECORD = "doc/robust.md"
OVER_CPU_S = 60.0
BASELINE = "baseline"
RUNS = (BASELINE,) + perturb.CHANGES


class RobustError(RuntimeError):
    pass


# FIGURE TOLERANCES
# How far a figure may move under a change, as (bench, figure pattern, tolerance); the first pattern that matches
# decides. EXACT is 0, Absolute is in the figure's own unit, Relative a share of the larger of the two values.
class Absolute:
    def __init__(self, value):
        self.value = value

    def allows(self, a, b):
        return abs(a - b) <= self.value

    def __str__(self):
        return "%g" % self.value


class Relative(Absolute):
    def allows(self, a, b):
        return abs(a - b) <= self.value * max(abs(a), abs(b))

    def __str__(self):
        return "%g %%" % (100 * self.value)


EXACT = Absolute(0)

TOLERANCES = [
    # loop: lock, slip and count figures exact, sampled errors 0.5 degrees, A_s 0.5 %, settle_bw_mhz 2 %, power
    # 0.1 mW and model_err_pct one point, as stated for its operating-point change (failure note 180)
    ("loop", "locked", EXACT),
    ("loop", "settle_locked", EXACT),
    ("loop", "*cycle_slips", EXACT),
    ("loop", "ten_ok", EXACT),
    ("loop", "ten_count", EXACT),
    ("loop", "ten_count_err", EXACT),
    ("loop", "ten_correction_sign", EXACT),
    ("loop", "ten_flag_end", EXACT),
    ("loop", "ten_cycles", Absolute(0.5 / 360)),      # the errors' 0.5 degrees, in tank cycles
    ("loop", "power_mw", Absolute(0.1)),
    ("loop", "*model_err_pct", Absolute(1.0)),
    ("loop", "settle_bw_mhz", Relative(0.02)),
    ("loop", "settle_scale_*", Relative(0.02)),       # the fit that gives settle_bw_mhz
    ("loop", "settle_pm_deg", Absolute(1.0)),         # the same fit; 2 % of gain moves it under a degree
    ("loop", "ten_vp_*", Relative(0.005)),            # VP's slope over A_s G_P R_P
    ("loop", "ten_*gain_v_per_rad", Relative(0.005)),  # A_s
    ("loop", "ten_model_*_ratio", Relative(0.005)),   # the model from the run's preset, at A_s's share
    ("loop", "ten_vi_*", Relative(0.02)),             # the integral path, as settle_bw_mhz
    ("loop", "*_deg", Absolute(0.5)),                 # errors, offsets and the fit's residual
    ("loop", "*freq_err_ppm", Absolute(2.0)),         # 0.5 degrees over the last 20 cycles is 2.2 ppm
    ("loop", "*init_ferr_mhz", Absolute(0.03)),       # 0.5 degrees over ten cycles is 0.028 MHz
    ("loop", "*vi_v", Absolute(0.006)),               # a 5 % shorter step lifts the band decks' tank 0.71 MHz (note 237)
    ("loop", "en_h_max_v", Absolute(0.012)),          # EN_H low, 1 % of VDD

    # lockdet: counts and verdicts exact; the 6.4 GHz deck's figures within the most that each moved between its
    # T_vco/12 step and T_vco/32 at typ, ss or ff (failure note 233), the count deck's FLAG time likewise
    ("lockdet", "lock_toggles", EXACT),
    ("lockdet", "flag_quiet", EXACT),
    ("lockdet", "count_to_flag", EXACT),
    ("lockdet", "ckr_parked_edges", EXACT),
    ("lockdet", "refdet_false", EXACT),
    ("lockdet", "toggles_*", EXACT),
    ("lockdet", "flag_*mhz", EXACT),
    ("lockdet", "as_v_per_rad", Relative(0.013)),     # 1.25 % at ff
    ("lockdet", "as_record_pct", Absolute(1.3)),      # the same, 1.26 points
    ("lockdet", "lock_sample_zero_mv", Relative(0.035)),  # 3.4 % at ff
    ("lockdet", "lock_sample_record_pct", Absolute(3.5)),  # the same, 3.49 points
    ("lockdet", "lock_sample_mv", Absolute(2.1)),     # 2.08 mV at ff
    ("lockdet", "trip_min_mv", Absolute(4.2)),        # 4.11 mV at ff
    ("lockdet", "half_rate_mv", Absolute(0.75)),      # 0.71 mV at ff
    ("lockdet", "held_cm_*_v", Absolute(0.0026)),     # 2.56 mV at ff
    ("lockdet", "sp_vpp_diff", Absolute(0.0061)),     # 6.04 mV at ss
    ("lockdet", "cks_edge_ps", Absolute(2.7)),        # 2.67 ps at ff, the 20-80 % edge read between grid points
    ("lockdet", "cks_skew_ps", Absolute(0.2)),        # 0.18 ps at ff
    ("lockdet", "flag_time_us", Absolute(0.00003)),   # 0.028 ns at ss, its 100 ps step against 25 ps
    ("lockdet", "refdet_*_ns", Absolute(0.1)),        # refdet's times, held as the refloss bench holds them

    # model: the fitted plant within the 0.5 % asked of A_s and the memory share (failure note 183), and so each
    # gain, bandwidth, margin and estimate from it; counts and choices exact, times to one logic cycle (10 ns)
    ("model", "*_failures", EXACT),
    ("model", "lock_centre_placements", EXACT),
    ("model", "lock_placements_failed", EXACT),
    ("model", "lock_worst_*", EXACT),
    ("model", "*_us", Absolute(0.01)),
    ("model", "bw*_mhz", Relative(0.005)),
    ("model", "f[cz]_mhz", Relative(0.005)),
    ("model", "pm_deg", Relative(0.005)),
    ("model", "step_peak_deg", Relative(0.005)),
    ("model", "a_s_v_per_rad", Relative(0.005)),
    ("model", "memory_share", Relative(0.005)),
    ("model", "gp_rp", Relative(0.005)),
    ("model", "k_[pi]_mhz_per_v", Relative(0.005)),
    ("model", "loop_gain_mhz_per_rad", Relative(0.005)),
    ("model", "pump_tau_[pi]_ns", Relative(0.005)),
    ("model", "gain_scale_*", Relative(0.005)),
    ("model", "sij_est_*", Relative(0.005)),
    ("model", "lock_off_mhz", Relative(0.005)),

    # vco: frequencies within the 0.04 MHz and swings and currents within the 0.1 % by which its trimmed decks
    # read against the whole top's loads (failure note 51), the band code exact
    ("vco", "band_6g4", EXACT),
    ("vco", "f*_ghz", Absolute(4e-5)),
    ("vco", "step_*_mhz", Absolute(0.08)),            # two bands' 0.04 MHz
    ("vco", "overlap_min_pct", Absolute(0.1)),        # 0.08 MHz of a band step near 90 MHz
    ("vco", "span_min_steps", Absolute(0.002)),
    ("vco", "vi_6g4_v", Absolute(0.0003)),            # 0.04 MHz at K_I near 165 MHz/V
    ("vco", "k[ip]_mhz_per_v", Absolute(0.8)),        # 0.04 MHz at each end of 0.1 V
    ("vco", "small_growth_per_ns", Relative(0.02)),   # its fit's 2 % (failure note 150)
    ("vco", "*_settle_ns", Absolute(0.16)),           # read on tank cycles, one of them
    ("vco", "buf_isolation_db", Absolute(0.1)),
    ("vco", "*vpp*", Relative(0.001)),
    ("vco", "*itail_ma", Relative(0.001)),
    ("vco", "*_v", Absolute(0.001)),                  # DC level and Vbc, 0.1 % of a volt

    # ldo and pump: neither bench states an accuracy, so a measured figure takes about a twentieth of its row's
    # window or less (VREG 1 mV of its 50, vimon 1 mV of its 30), and the PSRR the 1 dB at which its split stops it
    ("ldo", "*_v", Absolute(0.001)),
    ("ldo", "psrr_*_db", Absolute(1.0)),
    ("ldo", "*_db", Absolute(0.1)),
    ("ldo", "*_deg", Absolute(0.5)),
    ("ldo", "*_mhz", Relative(0.01)),
    ("ldo", "*_ua", Relative(0.005)),
    ("ldo", "*_ma", Relative(0.005)),
    ("ldo", "*_ms", Relative(0.005)),
    ("pump", "*_err_mv", Absolute(1.0)),
    ("pump", "*offset_mv", Absolute(0.1)),
    ("pump", "*_leak_na", Absolute(0.05)),            # a twentieth of the 1 nA rows
    ("pump", "pfd_*_ps", Absolute(1.0)),              # half the decks' 2 ps step
    ("pump", "lvlup_delay_ns", Absolute(0.001)),
    ("pump", "pfd_off_level_pct", Absolute(2.5)),     # a twentieth of its 50 % row
    ("pump", "turnon_phase_deg", Absolute(0.1)),      # a twentieth of its 2 degree row
    ("pump", "turnon_*_khz", Absolute(2.5)),          # a twentieth of the 50 kHz row
    ("pump", "turnon_ramp_khz_per_us", Absolute(2.5)),
    ("pump", "turnon_vi_step_mv", Absolute(0.015)),   # 2.5 kHz at K_I
    ("pump", "turnon_vp_area_mv_ns", Relative(0.02)),
    ("pump", "turnon_k[pi]_mhz_per_v", Relative(0.001)),
    ("pump", "trim_*", Relative(0.005)),
    ("pump", "*_pct", Absolute(0.1)),
    ("pump", "g[pi]_ua_per_v", Relative(0.005)),      # gains, currents, resistances and VREG of its DC and AC decks
    ("pump", "fllpump_ua", Relative(0.005)),
    ("pump", "gmpump_vreg_v", Relative(0.005)),
    ("pump", "rp_kohm", Relative(0.005)),
    ("pump", "ripple_pole_mhz", Relative(0.005)),
    ("pump", "byp_ron_ohm", Relative(0.005)),

    # divchain and tap: counts exact, and edges within the 0.012 input periods that an 18th of a period moved them
    # against a 50th (failure note 54), so ratios and duty in their units; tap's angles and duty, which no note
    # bounds, at a thirtieth of their rows or less; swings and currents 0.5 %
    ("divchain", "count_err_*", EXACT),
    ("divchain", "ratio_err_*", Absolute(0.012)),
    ("divchain", "duty_*_pct", Absolute(0.2)),        # 0.012 periods of 6.4 GHz in a 0.9 GHz period, both edges
    ("divchain", "i*_ma", Relative(0.005)),
    ("tap", "spacing_*_deg", Absolute(0.1)),
    ("tap", "shift_deg", Absolute(0.1)),
    ("tap", "duty_*_pct", Absolute(0.05)),
    ("tap", "*_mv", Relative(0.005)),
    ("tap", "*_v", Absolute(0.001)),
    ("tap", "*_ma", Relative(0.005)),

    # fllacq: as far as two equivalent decks of its sweep record differ (the bench's 50 ps deck against the 100 ps
    # reference at typ: settling moved 0.186 us, and f(VI) differed by up to 0.041 MHz over the last microsecond,
    # which fll_err averages); the slope comes from fit decks that no change reaches
    ("fllacq", "fll_settle_us", Absolute(0.2)),
    ("fllacq", "fll_err_mhz", Absolute(0.04)),
    ("fllacq", "fll_ki_mhz_per_v", Relative(0.001)),

    # refloss: times within 0.1 ns and counts unchanged, as stated for its step change (failure note 181)
    ("refloss", "hold_failures", EXACT),
    ("refloss", "*_cks0_edges", EXACT),
    ("refloss", "*_ns", Absolute(0.1)),
]


def tolerance(bench, figure):
    for name, pattern, allowed in TOLERANCES:
        if name == bench and fnmatch.fnmatchcase(figure, pattern):
            return allowed
    return None


# CONFIGURATION
def read_config(path):
    """The corners, benches and rows of a configuration and the files it includes."""
    corners, benches, rows, queue, seen = [], {}, [], [path], set()
    while queue:
        name = queue.pop(0)
        if name in seen:
            continue
        seen.add(name)
        try:
            with open(os.path.join(sim.ROOT, name), "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RobustError("%s can't be read: %s" % (name, error))
        includes = config.get("include", [])
        queue += [includes] if isinstance(includes, str) else includes
        corners += [corner["name"] for corner in config.get("corner", [])]
        benches.update({bench["name"]: bench for bench in config.get("bench", [])})
        rows += config.get("spec", [])
    return corners, benches, rows


def ci_benches(corners, benches, rows):
    """(bench, corners) in the configuration's order for every bench that a row judges, and (bench, reason) for
    those left out."""
    wanted = {}
    for row in rows:
        if row.get("stretch"):
            continue
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            continue
        wanted.setdefault(bench, set()).update(row.get("corners", corners))
    chosen, left = [], []
    for name, bench in benches.items():
        if name not in wanted:
            continue
        if "no_corners" in bench:
            left.append((name, "no transistor deck (%s)" % bench["no_corners"]))
        elif "deck" in bench:
            left.append((name, "one plain deck that signoff runs itself, a few CPU seconds, under the CPU minute "
                               "from which a deck is changed"))
        else:
            chosen.append((name, [c for c in corners if c in wanted[name]]))
    return chosen, left


# ONE BENCH RUN
class Outcome:
    """One whole run of a bench at a corner: whether it ended, why not, its figures and its deck notes."""

    def __init__(self, bench, corner, run):
        self.bench, self.corner, self.run = bench, corner, run
        self.ended, self.reason, self.figures, self.decks = False, "", {}, {}
        self.wall_s = 0.0


def run_folder(bench, corner, run):
    return os.path.join(sim.ROOT, OUT, corner, bench, run)


def bench_folder(bench, corner, run):
    """SIGNOFF_DIR of that run."""
    return os.path.join(run_folder(bench, corner, run), "spec", bench, corner)


def bench_figures(folder):
    """The bench's figures from its command.log, every 'name = number' line as signoff reads them; a missing log, a
    log without figures or a figure printed twice with two values fails."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise RobustError("no command.log in %s" % folder)
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = sim.RESULT_LINE.match(line)
            if not match:
                continue
            name, value = match.group(1), float(match.group(2))
            if name in figures and figures[name] != value:
                raise RobustError("%s: %s printed as %g and %g" % (path, name, figures[name], value))
            figures[name] = value
    if not figures:
        raise RobustError("%s: no figures" % path)
    return figures


def signoff_verdict(output, bench, corner):
    """(ended, reason, names) from signoff sim's line for the bench at the corner: a list of figures when the
    command ended, else the reason it gives; no such line fails."""
    head = "%s %s: " % (bench, corner)
    lines = [line[len(head):] for line in output.splitlines() if line.startswith(head)]
    if not lines:
        raise RobustError("signoff sim printed no line for %s at %s" % (bench, corner))
    text = lines[0].strip()
    if not re.match(r"^[A-Za-z_][\w.]*=\S", text):
        return False, text.split("; see ")[0], set()
    return True, "", {pair.split("=")[0] for pair in text.split(", ")}


def deck_notes(folder):
    """Every deck folder under a bench's run folder: its name and its noted runs. A deck without a note fails."""
    decks = {}
    for here, _, files in os.walk(folder):
        if "deck.sp" not in files:
            continue
        name = perturb.deck_name(here, folder)
        try:
            decks[name] = perturb.read_note(os.path.join(here, perturb.NOTE))
        except perturb.ChangeError as error:
            raise RobustError(str(error))
    return decks


def run_bench(bench, corner, run, decks=()):
    """Run the bench whole at the corner, with the change `run` on the named decks (none for the baseline)."""
    outcome = Outcome(bench, corner, run)
    folder = run_folder(bench, corner, run)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    environment = dict(os.environ, TALLY_WORKERS="1", OMP_NUM_THREADS="1")
    environment[perturb.CHANGE_VARIABLE] = perturb.BASELINE if run == BASELINE else run
    environment[perturb.DECKS_VARIABLE] = os.pathsep.join(decks)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", os.path.relpath(folder, sim.ROOT)]
    start = time.time()
    print("robust: %s at %s, %s, started" % (bench, corner, run), file=sys.stderr)
    try:
        done = subprocess.run(command, cwd=sim.ROOT, env=environment, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        outcome.reason = "signoff sim could not start: %s" % error
        return outcome
    outcome.wall_s = time.time() - start
    with open(folder + ".signoff.txt", "w") as handle:
        handle.write(done.stdout)
    print("robust: %s at %s, %s, done in %.0f s" % (bench, corner, run, outcome.wall_s), file=sys.stderr)
    try:
        ended, reason, names = signoff_verdict(done.stdout, bench, corner)
        where = bench_folder(bench, corner, run)
        outcome.decks = deck_notes(where)
        if ended:
            outcome.figures = bench_figures(where)
            missing = names - set(outcome.figures)
            if missing:
                raise RobustError("command.log lacks %s, which signoff read" % ", ".join(sorted(missing)))
        outcome.ended, outcome.reason = ended, reason
    except RobustError as error:
        outcome.ended, outcome.reason = False, str(error)
    outcome.reason = outcome.reason.replace(sim.ROOT + os.sep, "")
    return outcome


# JUDGEMENT
def deck_cpu(runs):
    return sum(r["cpu_s"] for r in runs if "cpu_s" in r)


def long_decks(outcome):
    """The baseline's transient decks that took over OVER_CPU_S, with their CPU seconds."""
    found = {}
    for name, runs in outcome.decks.items():
        if any(r.get("transient") for r in runs) and deck_cpu(runs) > OVER_CPU_S:
            found[name] = deck_cpu(runs)
    return dict(sorted(found.items()))


def transient_decks(outcome):
    """Every transient deck of the baseline, by name."""
    return sorted(name for name, runs in outcome.decks.items() if any(r.get("transient") for r in runs))


def deck_end(outcome, deck, change):
    """(ended, text) for one long deck in one run: every ngspice run of it noted with the change and ended cleanly."""
    runs = outcome.decks.get(deck)
    if runs is None:
        return False, "not run" + (": the bench stopped first (%s)" % outcome.reason if outcome.reason else "")
    expected = perturb.BASELINE if change == BASELINE else change
    for run in runs:
        if run["applied"].startswith("failed: "):
            return False, "change not applied: " + run["applied"][len("failed: "):]
        if run["change"] != expected:
            return False, "ran with change %s, not %s" % (run["change"], expected)
    bad = [r for r in runs if r["exit"] != 0 or r["failures"] != "none"]
    if bad:
        return False, "aborted (%s; exit %d): %s" % (bad[0]["failures"], bad[0]["exit"], bad[0]["stop"])
    return True, "ran to its end" + (" (%d runs)" % len(runs) if len(runs) > 1 else "")


def judge_figures(bench, baseline, changed):
    """(figure, baseline value, changed value, tolerance, miss or '') for every figure of either run."""
    rows = []
    for name in sorted(set(baseline) | set(changed)):
        allowed = tolerance(bench, name)
        a, b = baseline.get(name), changed.get(name)
        if allowed is None:
            miss = "no tolerance"
        elif a is None or b is None:
            miss = "missing from the %s run" % ("baseline" if a is None else "changed")
        elif not allowed.allows(a, b):
            miss = "moved %+.4g, past %s" % (b - a, allowed)
        else:
            miss = ""
        rows.append((name, a, b, allowed, miss))
    return rows


# TABLES
def number_text(value):
    return "-" if value is None else "%.6g" % value


def row(*cells):
    return "| " + " | ".join(str(c).replace("|", "\\|") for c in cells) + " |"


def tables(results, chosen, left):
    """The record's tables and its list of misses."""
    decks_table = ["| deck | corner | change | CPU s | end | applied | figures |", "|---|---|---|---|---|---|---|"]
    figure_table = ["| bench | corner | figure | baseline | %s | tolerance |" % " | ".join(perturb.CHANGES),
                    "|---|---|---|---|%s---|" % ("---|" * len(perturb.CHANGES))]
    misses, quiet = [], []
    for bench, corners in chosen:
        for corner in corners:
            base = results.get((bench, corner, BASELINE))
            if base is None:
                misses.append("%s at %s: the baseline did not run" % (bench, corner))
                continue
            if not base.ended:
                misses.append("%s at %s, baseline: the bench failed: %s" % (bench, corner, base.reason))
            longs = long_decks(base)
            if not longs:
                if base.ended:
                    quiet.append("%s at %s" % (bench, corner))
                else:
                    decks_table.append(row(bench, corner, "none", "", "bench failed", "", base.reason))
                continue
            judged = {}
            for change in perturb.CHANGES:
                outcome = results.get((bench, corner, change))
                if outcome is None:
                    continue
                rows = judge_figures(bench, base.figures, outcome.figures) if outcome.ended else []
                judged[change] = (outcome, rows)
                if not outcome.ended:
                    misses.append("%s at %s, %s: the bench failed: %s" % (bench, corner, change, outcome.reason))
                misses += ["%s at %s, %s: %s %s" % (bench, corner, change, name, miss)
                           for name, _, _, _, miss in rows if miss]
                for deck in transient_decks(base):
                    if deck in longs or deck not in outcome.decks:
                        continue
                    ended, text = deck_end(outcome, deck, change)
                    if not ended:
                        misses.append("%s/%s at %s, %s: %s" % (bench, deck, corner, change, text))
            for deck, cpu in longs.items():
                for change in (BASELINE,) + perturb.CHANGES:
                    outcome = base if change == BASELINE else judged.get(change, (None, []))[0]
                    if outcome is None:
                        decks_table.append(row("%s/%s" % (bench, deck), corner, change, "", "not run", "", ""))
                        misses.append("%s/%s at %s, %s: not run" % (bench, deck, corner, change))
                        continue
                    ended, text = deck_end(outcome, deck, change)
                    if not ended:
                        misses.append("%s/%s at %s, %s: %s" % (bench, deck, corner, change, text))
                    runs = outcome.decks.get(deck)
                    runs = runs if isinstance(runs, list) else []
                    applied = "; ".join(sorted({r["applied"] for r in runs})) if change != BASELINE else ""
                    if change == BASELINE:
                        summary = "%d figures" % len(base.figures) if base.ended else "bench failed: " + base.reason
                    else:
                        rows = judged[change][1]
                        past = [r for r in rows if r[4]]
                        summary = ("bench failed: " + outcome.reason if not outcome.ended else
                                   "%d of %d past or without a tolerance" % (len(past), len(rows)) if past else
                                   "all %d within tolerance" % len(rows))
                    decks_table.append(row("%s/%s" % (bench, deck), corner, "none" if change == BASELINE else change,
                                           "%.1f" % deck_cpu(runs) if runs else "", text, applied, summary))
            names = sorted(set(base.figures).union(*[set(o.figures) for o, _ in judged.values()]))
            for name in names:
                cells = []
                for change in perturb.CHANGES:
                    outcome, rows = judged.get(change, (None, []))
                    found = [r for r in rows if r[0] == name]
                    if not found:
                        cells.append("not run" if outcome is None or not outcome.ended else "-")
                        continue
                    _, a, b, _, miss = found[0]
                    move = "" if a is None or b is None else " (%+.4g)" % (b - a)
                    cells.append(number_text(b) + move + (" **%s**" % miss if miss else ""))
                allowed = tolerance(bench, name)
                figure_table.append(row(bench, corner, name, number_text(base.figures.get(name)), *cells,
                                        "none" if allowed is None else allowed))
    return decks_table, figure_table, misses, quiet


def machine_text(loads):
    return ("The machine's load average was %.1f at the start and %.1f at the end, on %d cores; CPU seconds read "
            "while other work shares the machine run up to 2.5 times high." % (loads[0], loads[1], os.cpu_count()))


def commit_text():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=sim.ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=sim.ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise RobustError("git can't name the commit")
    return commit + (" with uncommitted changes" if dirty else "")


def record_text(results, chosen, left, loads, commit, jobs, whole):
    decks_table, figure_table, misses, quiet = tables(results, chosen, left)
    lines = ["# Long CI decks under small equivalent changes", ""]
    if not whole:
        lines += ["This is a partial run: it covers %s only, not every CI bench at every corner." % ", ".join(
            "%s at %s" % (bench, " ".join(corners)) for bench, corners in chosen), ""]
    lines += [
        "This file is written by bench/robust.py (`make robust` for every CI bench at every corner) and is not "
        "edited by hand. It ran on commit %s, %d bench runs side by side." % (commit, jobs),
        "",
        "Each CI bench ran whole at each corner that a row runs it at, as CI runs it, and every transient deck that "
        "took over %g CPU s there was run again under each of three changes, the bench whole each time: reltol 5 %% "
        "tighter, the step limit 5 %% shorter, and every timed source 1 fs later (bench/perturb.py says each change "
        "exactly). A run misses when a long deck does not run to its end, the bench fails, or a figure moves past "
        "its tolerance in bench/robust.py." % OVER_CPU_S,
        "",
        machine_text(loads),
        "",
        "## Long decks",
        "",
    ] + decks_table + ["", "## Figures", ""] + figure_table + ["", "## Misses", ""]
    lines += ["- " + miss for miss in misses] if misses else ["None."]
    lines += ["", "## Benches without a long deck", ""]
    lines += ["- %s: no transient deck over %g CPU s" % (where, OVER_CPU_S) for where in quiet]
    lines += ["- %s: left out, %s" % item for item in left]
    if not quiet and not left:
        lines.append("None.")
    return "\n".join(lines) + "\n", misses


# SCHEDULE
class Schedule:
    """Bench runs side by side, `jobs` at a time; a baseline that finds long decks adds its changed runs."""

    def __init__(self, jobs):
        self.pool = ThreadPoolExecutor(max_workers=jobs)
        self.lock = threading.Lock()
        self.futures = []
        self.results = {}

    def submit(self, function, *args):
        with self.lock:
            self.futures.append(self.pool.submit(function, *args))

    def baseline(self, bench, corner):
        outcome = run_bench(bench, corner, BASELINE)
        self.results[(bench, corner, BASELINE)] = outcome
        if outcome.ended and long_decks(outcome):
            for change in perturb.CHANGES:
                self.submit(self.changed, bench, corner, change, transient_decks(outcome))

    def changed(self, bench, corner, change, decks):
        self.results[(bench, corner, change)] = run_bench(bench, corner, change, decks)

    def finish(self):
        while True:
            with self.lock:
                pending = [f for f in self.futures if not f.done()]
            if not pending:
                break
            wait(pending)
        for future in self.futures:
            future.result()
        self.pool.shutdown()
        return self.results


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=3, help="bench runs side by side")
    parser.add_argument("--bench", action="append", help="only this CI bench (repeat for more)")
    parser.add_argument("--corner", action="append", help="only this corner (repeat for more)")
    parser.add_argument("--record", action="store_true", help="write doc/robust.md too (whole runs only)")
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        chosen, left = ci_benches(*read_config(CONFIG))
        whole = not options.bench and not options.corner
        if options.record and not whole:
            raise RobustError("--record needs every CI bench at every corner; a partial run is not recorded")
        unknown = set(options.bench or ()) - {bench for bench, _ in chosen}
        if unknown:
            raise RobustError("not a CI bench with transistor decks: %s" % ", ".join(sorted(unknown)))
        chosen = [(bench, [c for c in corners if not options.corner or c in options.corner])
                  for bench, corners in chosen if not options.bench or bench in options.bench]
        chosen = [(bench, corners) for bench, corners in chosen if corners]
        if not chosen:
            raise RobustError("no CI bench runs at the corners asked for")
        commit = commit_text()
        loads = [os.getloadavg()[0]]
        schedule = Schedule(options.jobs)
        for bench, corners in chosen:
            for corner in corners:
                schedule.submit(schedule.baseline, bench, corner)
        results = schedule.finish()
        loads.append(os.getloadavg()[0])
        text, misses = record_text(results, chosen, left if whole else [], loads, commit, options.jobs, whole)
    except RobustError as error:
        print("robust: %s" % error, file=sys.stderr)
        sys.exit(1)
    os.makedirs(os.path.join(sim.ROOT, OUT), exist_ok=True)
    with open(os.path.join(sim.ROOT, OUT, "robust.md"), "w") as handle:
        handle.write(text)
    if options.record:
        with open(os.path.join(sim.ROOT, RECORD), "w") as handle:
            handle.write(text)
    sys.stdout.write(text)
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
