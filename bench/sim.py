"""Shared plumbing of the tally-lock benches: corner, deck writing, ngspice runs and their results."""

import fcntl
import hashlib
import math
import os
import re
import resource
import shutil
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


# RUNS SHARED WITHIN ONE SIGN-OFF RUN
# A deck whose whole input is that of a deck already run in the same sign-off run (another bench's at the same corner,
# or the bench's own before a planted fault's rerun, whose patch leaves the cells that this deck reaches alone) is not
# run again: its folder gets that run's files, and shared.txt there names the folder that ran it. The input is the
# deck's text with every file that it names replaced by the sha256 of the file's bytes, and the netlist by the
# subcircuits that the deck reaches in it; the files already in the deck's folder; the start-up file with the
# project's root written as a label; and the simulator's path, size and time. ngspice gives the same result for the
# same input, so a shared run is the run. The runs are kept in deckcache/ of the sign-off run's output folder, which
# signoff empties at the start of every run, and a planted fault's reruns use the same folder as the run around them.
# Outside signoff (no SIGNOFF_DIR) nothing is shared.
SHARED_NOTE = "shared.txt"
# One thread a simulation whatever the start-up file, since ngspice evaluates the kit's OSDI devices in OpenMP
# threads unless told otherwise (failure note 188).
ONE_THREAD = "1"
PATH_WORD = re.compile(r"(?<![\w.)])/[^\s'\"()=,]+")
INSTANCE = re.compile(r"^\s*x", re.IGNORECASE)
_file_sums = {}
_netlist_blocks = {}


def cache_folder():
    """deckcache/ of the sign-off run that this bench runs in, or None outside signoff."""
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        return None
    run = os.path.abspath(run)
    out = os.path.dirname(os.path.dirname(os.path.dirname(run)))
    if os.path.basename(os.path.dirname(os.path.dirname(run))) != "spec":
        return None
    # A planted fault runs as <run>/faults/<fault>/run/spec/<bench>/<corner>.
    fault = os.path.dirname(os.path.dirname(out))
    if os.path.basename(out) == "run" and os.path.basename(fault) == "faults":
        out = os.path.dirname(fault)
    return os.path.join(out, "deckcache")


def file_sum(path):
    """sha256 of a file's bytes, read once a size and time."""
    state = os.stat(path)
    key = (path, state.st_size, state.st_mtime_ns)
    if key not in _file_sums:
        with open(path, "rb") as handle:
            _file_sums[key] = hashlib.sha256(handle.read()).hexdigest()
    return _file_sums[key]


def netlist_blocks(path):
    """A netlist's subcircuits by lower-case name, and the lines outside them but comments and blank lines."""
    key = (path, file_sum(path))
    if key not in _netlist_blocks:
        with open(path, errors="replace") as handle:
            lines = joined_lines(handle.read())
        blocks, outside, name = {}, [], None
        for line in lines:
            words = line.split()
            if words and words[0].lower() == ".subckt" and len(words) > 1:
                name = words[1].lower()
                blocks[name] = [line]
            elif name is not None:
                blocks[name].append(line)
                if words and words[0].lower() == ".ends":
                    name = None
            elif line.strip() and not line.lstrip().startswith("*"):
                outside.append(line)
        _netlist_blocks[key] = ({k: "\n".join(v) for k, v in blocks.items()}, "\n".join(outside))
    return _netlist_blocks[key]


def joined_lines(text):
    """A deck's lines with each + continuation joined to its line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def reached_subckts(text, blocks):
    """The text of every subcircuit of blocks that text's instances reach, through each other."""
    seen, queue = set(), [text]
    while queue:
        for line in joined_lines(queue.pop()):
            if not INSTANCE.match(line):
                continue
            words = [w for w in line.split()[1:] if "=" not in w]
            if words and words[-1].lower() in blocks and words[-1].lower() not in seen:
                seen.add(words[-1].lower())
                queue.append(blocks[words[-1].lower()])
    return "".join("%s\n%s\n" % (name, blocks[name]) for name in sorted(seen))


def deck_input(folder, text):
    """Everything that a deck's result depends on, as one text (see RUNS SHARED WITHIN ONE SIGN-OFF RUN)."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    netlist = os.path.abspath(netlist) if netlist else None
    parts = []

    def named(match):
        path = match.group(0)
        if not os.path.isfile(path):
            return path
        if netlist and os.path.abspath(path) == netlist:
            blocks, outside = netlist_blocks(path)
            parts.append("netlist outside its subcircuits\n" + outside + "\nreached\n" + reached_subckts(text, blocks))
            return "<netlist>"
        return "<file %s>" % file_sum(path)

    parts.insert(0, PATH_WORD.sub(named, text))
    for name in sorted(os.listdir(folder)) if os.path.isdir(folder) else ():
        path = os.path.join(folder, name)
        if name not in ("deck.sp", "ngspice.log") and os.path.isfile(path):
            parts.append("in the folder %s %s" % (name, file_sum(path)))
    startup = os.environ.get("SPICE_USERINIT_DIR")
    if startup and os.path.isfile(os.path.join(startup, ".spiceinit")):
        with open(os.path.join(startup, ".spiceinit"), errors="replace") as handle:
            parts.append("start-up\n" + handle.read().replace(ROOT, "<project>"))
    simulator = shutil.which("ngspice")
    if simulator:
        state = os.stat(simulator)
        parts.append("simulator %s %d %d" % (simulator, state.st_size, state.st_mtime_ns))
    return "\n".join(parts)


def run_deck(folder, text):
    """Run one deck in its own folder; return every 'name = number' line of its log as a dict. A deck whose input
    matches one already run in this sign-off run takes that run's files (RUNS SHARED WITHIN ONE SIGN-OFF RUN)."""
    os.makedirs(folder, exist_ok=True)
    cache = cache_folder()
    if cache is None:
        return run_here(folder, text)
    os.makedirs(cache, exist_ok=True)
    key = hashlib.sha256(deck_input(folder, text).encode()).hexdigest()
    entry = os.path.join(cache, key)
    with open(entry + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.isfile(os.path.join(entry, SHARED_NOTE)):
            with open(os.path.join(entry, SHARED_NOTE)) as handle:
                source, code = handle.read().split("\n")[:2]
            for name in os.listdir(entry):
                if name not in (SHARED_NOTE, "deck.sp"):
                    shutil.copyfile(os.path.join(entry, name), os.path.join(folder, name))
            with open(os.path.join(folder, "deck.sp"), "w") as handle:
                handle.write(text)
            with open(os.path.join(folder, SHARED_NOTE), "w") as handle:
                handle.write("the run of %s, whose input was this deck's, in this sign-off run\n" % source)
            print("deck %s: the same input ran in %s in this sign-off run; its files are taken" % (folder, source),
                  file=sys.stderr)
            return deck_results(folder, int(code))
        code = run_here(folder, text, check=False)
        # An entry left without its note by a bench that stopped part-way is made again.
        staging = entry + ".part"
        for leftover in (staging, entry):
            shutil.rmtree(leftover, ignore_errors=True)
        shutil.copytree(folder, staging)
        with open(os.path.join(staging, SHARED_NOTE), "w") as handle:
            handle.write("%s\n%d\n" % (folder, code))
        os.rename(staging, entry)
    return deck_results(folder, code)


def run_here(folder, text, check=True):
    """Run one deck in its folder; with check its results (deck_results), else ngspice's exit code. Under make robust
    the deck first takes the change that it names, and the run is noted beside the deck (perturb.py)."""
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
    return deck_results(folder, code) if check else code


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
    """The failure texts found in an ngspice log, less those of a stepping that the transient fallback made good."""
    lowered = output.lower()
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
