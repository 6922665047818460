import os
import sys
import types

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import sim  # noqa: E402

HEADER = """* {corner}
.lib {kit}/models/cornerMOS.lib mos_{process}
.lib '{kit}/models/cornerHBT.lib' hbt_typ
.include {kit}/models/bondpad.lib
.include {run}/extra.lib
.temp {temp}
"""
MOS = """* mos corners
.LIB mos_tt
.param shift = 0
.include mos_mod.lib
.ENDL mos_tt
.LIB mos_ss
.param shift = 1
.include mos_mod.lib
.include mos_slow.lib
.ENDL mos_ss
"""
STARTUP = """set num_threads=1
osdi {kit}/osdi/psp103.osdi
osdi '$PDK_ROOT/osdi/r3_cmc.osdi'
setcs sourcepath = ( $sourcepath '{project}' )
"""


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def kit(root):
    """A small kit: a MOS library of two sections, an HBT library, a bondpad file and two compiled models."""
    write(os.path.join(root, "models", "cornerMOS.lib"), MOS)
    write(os.path.join(root, "models", "mos_mod.lib"), ".model nmos nmos level=1\n.include mos_parm.lib\n")
    write(os.path.join(root, "models", "mos_parm.lib"), ".param vth0 = 0.4\n")
    write(os.path.join(root, "models", "mos_slow.lib"), ".param slow = 1\n")
    write(os.path.join(root, "models", "cornerHBT.lib"), ".LIB hbt_typ\n.include hbt_mod.lib\n.ENDL hbt_typ\n")
    write(os.path.join(root, "models", "hbt_mod.lib"), ".model npn npn\n")
    write(os.path.join(root, "models", "bondpad.lib"), ".subckt bondpad PAD\n.ends bondpad\n")
    write(os.path.join(root, "osdi", "psp103.osdi"), "psp\0binary")
    write(os.path.join(root, "osdi", "r3_cmc.osdi"), "r3\0binary")


def run(base, name, process="ss", temp=125, corner_name="ss", netlist=".subckt a X\n.ends a\n"):
    """One signoff run's folders under base/name: the bench's run folder with its header and netlist, and the
    start-up folder beside it; returns a corner as sim.Corner gives it."""
    tree = os.path.join(base, name)
    folder = os.path.join(tree, "spec", "lockdet", corner_name)
    write(os.path.join(folder, "header.spice"), HEADER.format(corner=corner_name, kit=os.environ["PDK_ROOT"],
                                                              process=process, run=folder, temp=temp))
    write(os.path.join(folder, "extra.lib"), ".param extra = 1\n")
    write(os.path.join(folder, "cells.spice"), netlist)
    write(os.path.join(tree, "spice", ".spiceinit"), STARTUP.format(kit=os.environ["PDK_ROOT"], project=sim.ROOT))
    return types.SimpleNamespace(name=corner_name, folder=folder, header=os.path.join(folder, "header.spice"),
                                 netlist=os.path.join(folder, "cells.spice"), startup=os.path.join(tree, "spice"),
                                 vdd=1.2, vddh=3.3)
