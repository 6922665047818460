"""Logic bench: the Icarus testbench of rtl/ (tb/tally_logic_tb.sv), reset test included.

No analog block takes part; no corner bears on it. The testbench drives tally_logic through reset, warm start,
lock windows, FLAG, vimon drift, REF_LOST, the LDO time-out and the count, and checks that no output is unknown
before the first clock edge, at reset release and after a reset taken in lock.
Figures: reset_unknowns (outputs unknown after reset, count). The self-checking bench closed around the model
(figure failures) comes with the full sequencer and is not printed here.
"""

import os
import re
import subprocess

import sim

SOURCES = ["tally_pkg.sv", "tally_sync.sv", "tally_reset.sv", "tally_hold.sv", "tally_meter.sv",
           "tally_logic.sv"]
SCORE = re.compile(r"^(\d+) passed, (\d+) failed$")


def run():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(sim.ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "tally_logic_tb.vvp")
    sources = [os.path.join(sim.ROOT, "rtl", name) for name in SOURCES]
    sources.append(os.path.join(sim.ROOT, "tb", "tally_logic_tb.sv"))
    log = os.path.join(folder, "tally_logic_tb.log")
    with open(log, "w") as out:
        if subprocess.call(["iverilog", "-g2012", "-Wall", "-o", image] + sources, stdout=out,
                           stderr=subprocess.STDOUT) != 0:
            raise sim.SimulationError("iverilog failed, see %s" % log)
        if subprocess.call(["vvp", "-n", image], cwd=folder, stdout=out, stderr=subprocess.STDOUT) != 0:
            raise sim.SimulationError("vvp failed, see %s" % log)
    with open(log) as handle:
        unknowns, passed, failed = read_score(handle.read())
    sim.report("reset_unknowns", unknowns)
    sim.report("tb_passed", passed)
    sim.report("tb_failed", failed)


def read_score(text):
    """(reset unknowns, passed, failed) from the testbench's log: one reset_unknowns line, the score last."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    unknowns = [int(m.group(1)) for m in (re.match(r"^reset_unknowns = (\d+)$", l) for l in lines) if m]
    score = SCORE.match(lines[-1]) if lines else None
    if len(unknowns) != 1 or not score:
        raise sim.SimulationError("testbench output not understood")
    return unknowns[0], int(score.group(1)), int(score.group(2))


if __name__ == "__main__":
    sim.main(run)
