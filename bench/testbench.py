"""The logic's testbenches as the logic and flow benches run them: the real-number plant's sources, its design
parameters, a case of the plant bench and the reset test's score."""

import os
import re
import subprocess

import sim

PLANT = ["model_params.sv", "model_ldo.sv", "model_vco.sv", "model_pump.sv", "model_lpf.sv", "model_divider.sv",
         "model_pfd.sv", "model_lockdet.sv", "model_vimon.sv", "model_refdet.sv", "tally_plant.sv"]
DESIGN = os.path.join("tests", "cases", "plant_design.params")
SCORE = re.compile(r"^(\d+) passed, (\d+) failed$")
CASE_SCORE = re.compile(r"^case (\S+) failures = (\d+)$")


def read_params(path):
    """Ordered (name, value text) pairs of a `name value` file; anything else fails."""
    pairs = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or not re.match(r"^%s$" % sim.NUMBER, fields[1]):
                raise sim.SimulationError("%s line %d is not a `name value` pair" % (path, number))
            pairs.append((fields[0], fields[1]))
    return pairs


def run_case(folder, binary, name, bench_case, pairs, plusargs):
    """Failures of one case, from its one score line, and the case's log."""
    params = os.path.join(folder, name + ".params")
    with open(params, "w") as handle:
        handle.write("".join("%s %s\n" % pair for pair in pairs))
    args = ["+case=%s" % bench_case, "+params=%s" % params]
    args += ["+%s=%s" % (key, value) for key, value in sorted(plusargs.items())]
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as out:
        code = subprocess.call([binary] + args, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if code != 0:
        raise sim.SimulationError("the bench failed to run case %s, see %s" % (name, log))
    return read_case(text, bench_case), text


def read_figure(text, name):
    """The one `name = value` line of a case's log."""
    found = [float(m.group(1)) for m in (re.match(r"^%s = (%s)$" % (name, sim.NUMBER), line.strip())
                                         for line in text.splitlines()) if m]
    if len(found) != 1:
        raise sim.SimulationError("case printed %d %s lines, expected one" % (len(found), name))
    return found[0]


def read_lock_time(text):
    """The cold start's lock time, us."""
    value = read_figure(text, "lock_time_us")
    if value <= 0:
        raise sim.SimulationError("cold start printed no lock time")
    return value


def read_case(text, bench_case):
    """Failed checks of one case, from the one line that names the case and its count."""
    scores = [m for m in (CASE_SCORE.match(line.strip()) for line in text.splitlines()) if m]
    if len(scores) != 1 or scores[0].group(1) != bench_case:
        raise sim.SimulationError("bench output of case %s not understood" % bench_case)
    return int(scores[0].group(2))


def read_score(text):
    """(reset unknowns, passed, failed) from the reset test's log: one reset_unknowns line, the score last."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    unknowns = [int(m.group(1)) for m in (re.match(r"^reset_unknowns = (\d+)$", l) for l in lines) if m]
    score = SCORE.match(lines[-1]) if lines else None
    if len(unknowns) != 1 or not score:
        raise sim.SimulationError("testbench output not understood")
    return unknowns[0], int(score.group(1)), int(score.group(2))
