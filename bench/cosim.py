"""The logic (rtl/) compiled by Verilator for ngspice's d_cosim, and the subcircuit that bridges it to analog nodes.

build(root) compiles rtl/ into build/cosim/tally_logic_cosim.so; logic_subckt(root) returns `.subckt tally_logic`
with its ports in PORTS order; smoke(root) runs tests/cases/cosim_smoke.sp and prints cosim_ok (1 or 0).
build_warm(root, ctrl, high) compiles the loop bench's warm-start wrapper (tb/tally_logic_warm.sv) around the same
sources into a library of its own, and logic_subckt(root, warm_ctrl, warm_high) bridges it, the outputs that start
high passing an inverting dac_bridge; rtl/'s own library and the reset test never see the wrapper. With
ref_lost_delay, REF_LOST passes a bridge of its own with that delay, which stands for the routed logic's allowance.
The subcircuit is the logic's stand-in in the analog benches: adc_bridge inputs at vdd/2 into the Verilator model,
dac_bridge outputs from 0 to {vdd} with 50 ps edges, 5 fF on every input but the TSPC states for the flop and
its wire.
Usage: python3 bench/cosim.py build | subckt | smoke
"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sim  # noqa: E402

SOURCES = ("tally_pkg.sv", "tally_sync.sv", "tally_reset.sv", "tally_hold.sv", "tally_meter.sv",
           "tally_logic.sv", "tally_logic_cosim.sv")
TOP = "tally_logic_cosim"
# The loop bench's runs start the logic in the warm-start state, from a wrapper kept out of rtl/.
WARM_TOP = "tally_logic_warm"
WARM_SOURCE = "tally_logic_warm.sv"

INPUTS = ("CLK", "RST_N", "PG", "FLAG", "CMP", "LO", "HI", "REF_LOST", "CNT_CLK", "DIVQ0", "DIVQ1", "RG_ADDR1",
          "RG_ADDR0", "RG_WDATA7", "RG_WDATA6", "RG_WDATA5", "RG_WDATA4", "RG_WDATA3", "RG_WDATA2", "RG_WDATA1",
          "RG_WDATA0", "RG_WE")
OUTPUTS = ("EN_SS", "EN_FLL", "BYP", "PRE", "EN_H", "BANK2", "BANK1", "BANK0", "TRIM1", "TRIM0", "LD_RST",
           "CNT_EN", "PFD_EN", "VIM_EN", "LOCK", "RG_RDATA7", "RG_RDATA6", "RG_RDATA5", "RG_RDATA4",
           "RG_RDATA3", "RG_RDATA2", "RG_RDATA1", "RG_RDATA0")
PORTS = ("VDD", "VSS") + INPUTS + OUTPUTS

# bridge timing
INPUT_DELAY = "10p"     # adc_bridge, both edges
LOGIC_DELAY = "100p"    # d_cosim output delay, a flop's clock to output
OUTPUT_EDGE = "50p"     # dac_bridge rise and fall
INPUT_LOAD = "5f"       # sg13g2 flop input and 50 um of Metal2
# tspcdiv4 already carries the wire to the state read-out, so the bridge adds no load on its states.
UNLOADED = ("DIVQ0", "DIVQ1")

# Verilator's d_cosim shim, as the vlnggen script of ngspice uses it
PORT_MACRO = re.compile(r"VL_(INOUT|IN|OUT)(\d*)\(&(\w+),(\d+),(\d+)\)")


def _shim_folder():
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise sim.SimulationError("ngspice not on PATH")
    folder = os.path.join(os.path.dirname(os.path.dirname(os.path.realpath(ngspice))),
                          "share", "ngspice", "scripts", "src")
    for name in ("verilator_shim.cpp", "verilator_main.cpp", os.path.join("ngspice", "cosim.h")):
        if not os.path.isfile(os.path.join(folder, name)):
            raise sim.SimulationError("d_cosim shim source %s missing in %s" % (name, folder))
    return folder


def _run(command, folder, log):
    with open(log, "a") as out:
        out.write("$ " + " ".join(command) + "\n")
        out.flush()
        code = subprocess.call(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if code != 0:
        with open(log, errors="replace") as handle:
            tail = "\n".join(handle.read().splitlines()[-20:])
        raise sim.SimulationError("%s failed (exit %d), log %s\n%s" % (command[0], code, log, tail))


def _port_headers(objects, top):
    """inputs.h, outputs.h and inouts.h for the shim, from the ports of the verilated class."""
    with open(os.path.join(objects, "Vlng.h")) as handle:
        ports = PORT_MACRO.findall(handle.read())
    groups = {"IN": [], "OUT": [], "INOUT": []}
    for kind, size, name, msb, lsb in ports:
        groups[kind].append("VL_DATA(%s,%s,%s,%s)" % (size, name, msb, lsb))
    if len(groups["IN"]) != 1 or len(groups["OUT"]) != 1 or groups["INOUT"]:
        raise sim.SimulationError("%s must have one input and one output vector, found %s" % (top, ports))
    for kind, file in (("IN", "inputs.h"), ("OUT", "outputs.h"), ("INOUT", "inouts.h")):
        with open(os.path.join(objects, file), "w") as handle:
            handle.write("\n".join(["/* generated from Vlng.h */"] + groups[kind]) + "\n")


def build(root=sim.ROOT):
    """Compile rtl/ for d_cosim into build/cosim/; return the library's absolute path."""
    sources = [os.path.join(os.path.abspath(root), "rtl", name) for name in SOURCES]
    return _build(os.path.join(os.path.abspath(root), "build", "cosim"), TOP, sources)


def high_mask(high):
    """The output vector's bits for the named outputs (the first output is the top bit)."""
    unknown = [name for name in high if name not in OUTPUTS]
    if unknown:
        raise sim.SimulationError("no logic output %s" % ", ".join(unknown))
    return sum(1 << (len(OUTPUTS) - 1 - OUTPUTS.index(name)) for name in set(high))


def build_warm(root=sim.ROOT, ctrl=0, high=()):
    """Compile rtl/ with the loop bench's warm-start wrapper into its own library under build/cosim/: CTRL preset to
    ctrl, the outputs named in high inverted. Return the library's absolute path."""
    if not 0 <= ctrl <= 255:
        raise sim.SimulationError("CTRL preset %r is not a byte" % (ctrl,))
    mask = high_mask(high)
    sources = [os.path.join(os.path.abspath(root), "rtl", name) for name in SOURCES]
    sources.append(os.path.join(os.path.abspath(root), "tb", WARM_SOURCE))
    folder = os.path.join(os.path.abspath(root), "build", "cosim", "warm_%02x_%06x" % (ctrl, mask))
    return _build(folder, WARM_TOP, sources, ["-GCTRL=8'h%02x" % ctrl, "-GHIGH=23'h%06x" % mask])


def _build(folder, top, sources, options=()):
    library = os.path.join(folder, top + ".so")
    digest = hashlib.sha256(" ".join(options).encode())
    for path in sources + [os.path.abspath(__file__)]:
        if not os.path.isfile(path):
            raise sim.SimulationError("missing %s" % path)
        with open(path, "rb") as handle:
            digest.update(handle.read())
    stamp = library + ".sha256"
    os.makedirs(folder, exist_ok=True)

    # Benches build in parallel: one build at a time, and a running ngspice keeps a whole library.
    with open(os.path.join(folder, "build.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.isfile(library) and os.path.isfile(stamp):
            with open(stamp) as handle:
                if handle.read().strip() == digest.hexdigest():
                    return library
        shim = _shim_folder()
        objects = os.path.join(folder, "obj")
        shutil.rmtree(objects, ignore_errors=True)
        os.makedirs(objects)
        if os.path.exists(stamp):
            os.remove(stamp)
        log = os.path.join(folder, "build.log")
        open(log, "w").close()
        common = ["verilator", "--Mdir", objects, "--prefix", "Vlng", "--top-module", top,
                  "--CFLAGS", "-fpic", "--cc", "--no-timing"] + list(options)
        _run(common + sources, folder, log)
        _port_headers(objects, top)
        _run(common + ["--CFLAGS", "-I" + shim, "--build", "--exe", "-j", "2",
                       os.path.join(shim, "verilator_main.cpp"), os.path.join(shim, "verilator_shim.cpp")]
             + sources, folder, log)
        objects_in = [os.path.join(objects, name) for name in
                      ("verilator_shim.o", "verilated.o", "verilated_threads.o", "Vlng__ALL.a")]
        fresh = library + ".new"
        _run(["g++", "--shared"] + objects_in + ["-pthread", "-lpthread", "-o", fresh], folder, log)
        if not os.path.isfile(fresh):
            raise sim.SimulationError("no library %s after the build" % fresh)
        os.replace(fresh, library)
        with open(stamp, "w") as handle:
            handle.write(digest.hexdigest() + "\n")
    return library


def logic_subckt(root=sim.ROOT, warm_ctrl=None, warm_high=(), ref_lost_delay=None):
    """The ngspice text of .subckt tally_logic, ports in PORTS order, built library included.

    With warm_ctrl the logic starts in the warm-start state with that CTRL byte, and the outputs named in warm_high,
    which are high there, pass the bridge inverted, so that they are high from the operating point on. With
    ref_lost_delay (s) REF_LOST's own bridge holds both its edges that long instead of INPUT_DELAY."""
    if warm_ctrl is None:
        library, high = build(root), ()
    else:
        library, high = build_warm(root, warm_ctrl, warm_high), tuple(warm_high)
    return subckt_text(library, high, ref_lost_delay)


def subckt_text(library, high=(), ref_lost_delay=None):
    """logic_subckt's text around a built library; high and ref_lost_delay as there."""
    if ref_lost_delay is not None and not 0 < ref_lost_delay < 100e-9:
        raise sim.SimulationError("REF_LOST bridge delay %r s out of range" % (ref_lost_delay,))
    inner_in = ["d_" + name.lower() for name in INPUTS]
    inner_out = ["q_" + name.lower() for name in OUTPUTS]
    plain = [name for name in OUTPUTS if name not in high]
    inverted = [name for name in OUTPUTS if name in high]
    delayed = ("REF_LOST",) if ref_lost_delay is not None else ()
    bridged = [name for name in INPUTS if name not in delayed]
    lines = ["* tally_logic: rtl/ through d_cosim (Verilator), VDD-level bridges. Bench: cosim smoke, loop.",
             "* Ports, in order: " + " ".join(PORTS),
             ".subckt tally_logic " + " ".join(PORTS),
             "* INPUT LOADS"]
    lines += ["C_%s %s VSS %s" % (name.lower(), name, INPUT_LOAD) for name in INPUTS if name not in UNLOADED]
    lines += ["* BRIDGES",
              "A_in [%s] [%s] tally_logic_in" % (" ".join(bridged), " ".join("d_" + n.lower() for n in bridged))]
    if delayed:
        lines += ["A_in_lost [REF_LOST] [d_ref_lost] tally_logic_in_lost",
                  ".model tally_logic_in_lost adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=%.6g "
                  "fall_delay=%.6g)" % (ref_lost_delay, ref_lost_delay)]
    lines += ["A_core [%s] [%s] null tally_logic_core" % (" ".join(inner_in), " ".join(inner_out)),
              "A_out [%s] [%s] tally_logic_out" % (" ".join("q_" + n.lower() for n in plain), " ".join(plain))]
    if inverted:
        lines += ["A_out_high [%s] [%s] tally_logic_out_high" % (" ".join("q_" + n.lower() for n in inverted),
                                                                  " ".join(inverted)),
                  ".model tally_logic_out_high dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} "
                  "input_load=1e-15 t_rise=%s t_fall=%s)" % (OUTPUT_EDGE, OUTPUT_EDGE)]
    lines += [".model tally_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=%s fall_delay=%s)"
              % (INPUT_DELAY, INPUT_DELAY),
              '.model tally_logic_core d_cosim(simulation="%s" delay=%s)' % (library, LOGIC_DELAY),
              ".model tally_logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15"
              " t_rise=%s t_fall=%s)" % (OUTPUT_EDGE, OUTPUT_EDGE),
              ".ends tally_logic"]
    return "\n".join(wrap(line) for line in lines) + "\n"


def wrap(line, width=110):
    """Split a long netlist line into ngspice continuation lines."""
    if len(line) <= width or line.startswith("*"):
        return line
    rows, row = [], ""
    for word in line.split(" "):
        if row and len(row) + 1 + len(word) > width:
            rows.append(row)
            row = "+"
        row = (row + " " + word) if row else word
    return "\n".join(rows + [row])


def smoke(root=sim.ROOT):
    """Run the warm-start smoke deck against the built logic; return its figures."""
    folder = os.path.join(os.path.abspath(root), "build", "cosim", "smoke")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "tally_logic.spice"), "w") as handle:
        handle.write(logic_subckt(root))
    with open(os.path.join(os.path.abspath(root), "tests", "cases", "cosim_smoke.sp")) as handle:
        deck = handle.read()
    results = sim.run_deck(folder, deck)
    for name, value in sorted(results.items()):
        sim.report(name, value)
    if sim.need(results, "cosim_ok", "in the smoke deck") != 1:
        raise sim.SimulationError("cosim smoke failed, see %s" % os.path.join(folder, "ngspice.log"))
    return results


def main():
    action = sys.argv[1] if len(sys.argv) > 1 else "smoke"
    if action == "build":
        print(build(), file=sys.stderr)
    elif action == "subckt":
        sys.stdout.write(logic_subckt())
    elif action == "smoke":
        smoke()
    else:
        raise sim.SimulationError("unknown action %s (build, subckt or smoke)" % action)


if __name__ == "__main__":
    sim.main(main)
