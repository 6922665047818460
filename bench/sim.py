"""Shared plumbing of the tally-lock benches: corner, deck writing, ngspice runs and their results."""

import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import perturb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(" + NUMBER + r")\s*$")
FAILURE_TEXT = (
    "timestep too small",
    "simulation(s) aborted",
    "doanalyses",
    "fatal error",
    "error on line",
    "unknown subckt",
    "could not find a valid modelname",
    "no such vector",
    "measure analysis failed",
    "singular matrix",
    "gmin stepping failed",
    "source stepping failed",
    "cannot open shared library",
    "d_cosim failed",
)


FALLBACK_TEXT = ("gmin stepping failed", "source stepping failed")


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner this bench runs at, as signoff sets it."""

    def __init__(self):
        env = os.environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not env.get(k)]
        if missing:
            raise SimulationError("not run by signoff: %s unset (use signoff sim or make)" % ", ".join(missing))
        self.name = env["SIGNOFF_CORNER"]
        self.header = env["SIGNOFF_HEADER"]
        self.netlist = env["SIGNOFF_NETLIST"]
        self.folder = env["SIGNOFF_DIR"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.vddh = float(env["SIGNOFF_VDDH"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.seed = env.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise SimulationError("missing %s" % path)


def deck_text(corner, title, body, includes=(), control=""):
    """A whole ngspice deck: the corner's models, the cells, project files, the body and a control block."""
    lines = ["* " + title,
             ".include " + corner.header,
             ".include " + corner.netlist]
    for path in includes:
        lines.append(".include " + os.path.join(ROOT, path))
    lines.append(body.rstrip())
    if control:
        lines += [".control", control.rstrip(), ".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


# One thread a simulation whatever the start-up file, since ngspice evaluates the kit's OSDI devices in OpenMP
# threads unless told otherwise (failure note 188).
ONE_THREAD = "1"


def run_deck(folder, text):
    """Run one deck in its own folder; return every 'name = number' line of its log as a dict."""
    os.makedirs(folder, exist_ok=True)
    return run_here(folder, text)


def run_here(folder, text):
    """Run one deck in its folder and return its results (deck_results). Under make robust the deck first takes the
    change that it names, and the run is noted beside the deck (perturb.py)."""
    deck = os.path.join(folder, "deck.sp")
    log = os.path.join(folder, "ngspice.log")
    try:
        robust = perturb.from_environment(folder)
        if robust:
            text = robust.apply(text)
    except perturb.ChangeError as error:
        raise SimulationError("make robust: %s in %s" % (error, folder))
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, OMP_NUM_THREADS=ONE_THREAD))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
    if robust:
        with open(log, errors="replace") as handle:
            robust.note(code, usage.ru_utime + usage.ru_stime, handle.read(), log_failures)
    return deck_results(folder, code)


def deck_results(folder, code):
    """The 'name = number' lines of a deck's log as a dict; fails on a non-zero exit or a failure text in the log."""
    log = os.path.join(folder, "ngspice.log")
    with open(log, errors="replace") as handle:
        output = handle.read()
    bad = log_failures(output)
    if code != 0 or bad:
        tail = "\n".join(output.splitlines()[-15:])
        raise SimulationError("ngspice failed in %s (exit %d, %s)\n%s" % (folder, code, ", ".join(bad), tail))
    results = {}
    for line in output.splitlines():
        match = RESULT_LINE.match(line)
        if match:
            results[match.group(1).lower()] = float(match.group(2))
    return results


def log_failures(output):
    """The failure texts found in an ngspice log, less those of a stepping that the transient fallback made good and
    the pause with which a deck's own stop condition ends its transient."""
    lowered = output.lower()
    if "condition met: stop" in lowered:
        lowered = lowered.replace("doanalyses: pause requested", "")
    bad = [t for t in FAILURE_TEXT if t in lowered]
    if "transient op finished successfully" in lowered:
        bad = [t for t in bad if t not in FALLBACK_TEXT]
    return bad


def run_decks(jobs, workers=None):
    """Run (folder, text) pairs, one ngspice (one thread) a worker; results in the same order."""
    if workers is None:
        workers = int(os.environ.get("TALLY_WORKERS", "1"))
    workers = max(1, min(workers, len(jobs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_deck(*job), jobs))


def need(results, name, where=""):
    """A measured value that must exist and be finite."""
    if name not in results:
        raise SimulationError("measure %s missing %s" % (name, where))
    value = results[name]
    if not math.isfinite(value):
        raise SimulationError("measure %s is not finite %s" % (name, where))
    return value


def read_columns(path, count):
    """Read a wrdata file: rows of (time, value) pairs; return count+1 lists (time, then each vector)."""
    if not os.path.isfile(path):
        raise SimulationError("no waveform file %s" % path)
    columns = [[] for _ in range(count + 1)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise SimulationError("%s line %d: %d fields, expected %d" % (path, number, len(fields), 2 * count))
            values = [float(f) for f in fields]
            columns[0].append(values[0])
            for k in range(count):
                columns[k + 1].append(values[2 * k + 1])
    if not columns[0]:
        raise SimulationError("empty waveform file %s" % path)
    return columns


def report(name, value, digits=6):
    """Print one figure as signoff reads it."""
    if not math.isfinite(value):
        raise SimulationError("figure %s is not finite" % name)
    print("%s = %.*g" % (name, digits, value))
    sys.stdout.flush()


def cpu_seconds():
    """CPU time of this process and of every simulation it has waited for, user and system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(function):
    """Run a bench's main; a failure prints its reason on stderr and exits non-zero.

    The wall and CPU times go to wall_s.txt and cpu_s.txt in the run folder, where make test collects them."""
    start = time.time()
    try:
        function()
    except SimulationError as error:
        print("bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
    finally:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder and os.path.isdir(folder):
            with open(os.path.join(folder, "wall_s.txt"), "w") as handle:
                handle.write("%.1f\n" % (time.time() - start))
            with open(os.path.join(folder, "cpu_s.txt"), "w") as handle:
                handle.write("%.1f\n" % cpu_seconds())
