"""Flow bench: the logic (rtl/, top tally_logic) through the kit's stock OpenROAD flow with flow/config.mk and
flow/tally_logic.sdc, the routed layout timed again at the slow and fast corners by flow/report.tcl, and the routed
netlist simulated in Icarus beside the RTL through the logic bench's reset test and its cold start.

The flow runs in the run folder (orfs/), one thread. The gate-level netlist is the flow's 6_final.v with the kit's
standard-cell models; it is instantiated beside the testbench's own RTL instance, fed from the same nets, and its
outputs are compared with the RTL's every nanosecond from the first sample at which the RTL's are all known.
Figures: setup_slack_ns and hold_slack_ns (worst of both corners, also by corner; setup includes
asynchronous_slack, the paths from REF_LOST and RST_N through flops' asynchronous set and clear), route_violations (detailed
routing's DRC errors and antenna nets), unconstrained (timing endpoints the SDC leaves untimed), cell_count,
cell_area_um2 and die_area_um2 of the routed block, gate_mismatches (samples at which any output differs, both
runs).
"""

import json
import os
import re
import shutil
import subprocess
import sys

import sim
import testbench

DESIGN = "tally_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
RESET_TOP = "tally_logic_tb"
BENCH_TOP = "tally_logic_bench"
SHADOW = "tally_gate_shadow"
ROUTED = "tally_logic_routed"
SAMPLE_NS = 1.0
SAMPLE_OFFSET_NS = 0.43  # away from the benches' 0.25 ns grid and their half-nanosecond steps

FIGURE_LINE = re.compile(r"^tally-flow (\w+) (\w+) (\S+)$")
EXPECTED = {
    "slack": ["setup_slow", "hold_slow", "setup_fast", "hold_fast", "asynchronous_slow", "asynchronous_fast"],
    "checks": ["unconstrained"],
    "size": ["cells", "cell_area_um2", "die_area_um2"],
    "route": ["antenna_nets"],
}
ROUTE_ERRORS = "detailedroute__route__drc_errors"
PORT_LINE = re.compile(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;\s*$")
SHADOW_LINE = re.compile(r"^gate (samples|mismatches) = (\d+)$")


# REPORT PARSING
def read_report(text):
    """{section: {key: value}} from the report session's `tally-flow` lines; a section or key missing, repeated or
    not a number fails, and so does a `tally-flow` line of any other form."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("tally-flow"):
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match or not re.match(r"^%s$" % sim.NUMBER, match.group(3)):
            raise sim.SimulationError("report line not understood: %r" % line)
        section, key, value = match.groups()
        if section not in EXPECTED or key not in EXPECTED[section]:
            raise sim.SimulationError("report line of no known section: %r" % line)
        if key in found.setdefault(section, {}):
            raise sim.SimulationError("report gives %s %s twice" % (section, key))
        found[section][key] = float(value)
    for section, keys in EXPECTED.items():
        missing = [key for key in keys if key not in found.get(section, {})]
        if missing:
            raise sim.SimulationError("report section %s lacks %s" % (section, ", ".join(missing)))
    return found


def worst_slacks(report):
    """(setup, hold): the worst of both corners, the paths through asynchronous set and clear arcs in setup."""
    slack = report["slack"]
    return (min(slack["%s_%s" % (kind, corner)] for kind in ("setup", "asynchronous") for corner in CORNERS),
            min(slack["hold_%s" % corner] for corner in CORNERS))


def read_route_errors(text):
    """Detailed routing's DRC count from its metrics file."""
    try:
        metrics = json.loads(text)
    except ValueError:
        raise sim.SimulationError("route metrics are not JSON")
    value = metrics.get(ROUTE_ERRORS)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
        raise sim.SimulationError("route metrics lack %s" % ROUTE_ERRORS)
    return int(value)


# GATE-LEVEL NETLIST
def netlist_ports(text, module):
    """[(direction, msb, lsb, name)] of the netlist's one module; msb and lsb are None for a single bit."""
    modules = re.findall(r"^\s*module\s+(\w+)", text, re.MULTILINE)
    if modules != [module]:
        raise sim.SimulationError("routed netlist holds modules %s, expected %s alone" % (modules, module))
    ports = []
    for line in text.splitlines():
        match = PORT_LINE.match(line)
        if match:
            direction, msb, lsb, name = match.groups()
            if direction == "inout":
                raise sim.SimulationError("routed netlist has an inout port %s" % name)
            ports.append((direction, None if msb is None else int(msb), None if lsb is None else int(lsb), name))
    if not any(p[0] == "input" for p in ports) or not any(p[0] == "output" for p in ports):
        raise sim.SimulationError("routed netlist ports not understood")
    return ports


def renamed(text, module, name):
    """The netlist with its module renamed, so that it can sit beside the RTL of the same name."""
    return re.sub(r"^(\s*module\s+)%s\b" % module, r"\g<1>%s" % name, text, count=1, flags=re.MULTILINE)


def shadow_module(ports, top):
    """A second top module: the routed netlist fed from the nets of top.dut, its outputs compared with the RTL's."""
    width = lambda p: "" if p[1] is None else "[%d:%d] " % (p[1], p[2])
    outputs = [p for p in ports if p[0] == "output"]
    lines = ["`timescale 1ns / 1ps", "", "module %s;" % SHADOW, ""]
    for port in outputs:
        lines.append("  wire %sgate_%s;" % (width(port), port[3]))
    lines.append("")
    connections = []
    for direction, _, _, name in ports:
        net = "%s.dut.%s" % (top, name) if direction == "input" else "gate_%s" % name
        connections.append("    .%s(%s)" % (name, net))
    lines.append("  %s gates (" % ROUTED)
    lines.append(",\n".join(connections))
    lines.append("  );")
    lines.append("")
    rtl = ", ".join("%s.dut.%s" % (top, p[3]) for p in outputs)
    gates = ", ".join("gate_%s" % p[3] for p in outputs)
    lines += [
        "  integer samples = 0, mismatches = 0, shown = 0;",
        "  logic started = 1'b0;",
        "",
        "  initial begin",
        "    #%g;" % SAMPLE_OFFSET_NS,
        "    forever begin",
        "      if (!started) started = ((^{%s}) !== 1'bx);" % rtl,
        "      if (started) begin",
        "        samples++;",
        "        if ({%s} !== {%s}) begin" % (rtl, gates),
        "          mismatches++;",
        "          if (shown < 10) begin",
        "            shown++;",
        "            $display(\"gate mismatch at %%0.2f ns: RTL %%b, gates %%b\", $realtime, {%s}, {%s});" % (rtl, gates),
        "          end",
        "        end",
        "      end",
        "      #%g;" % SAMPLE_NS,
        "    end",
        "  end",
        "",
        "  final begin",
        "    $display(\"gate samples = %0d\", samples);",
        "    $display(\"gate mismatches = %0d\", mismatches);",
        "  end",
        "",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def read_shadow(text):
    """(samples, mismatches) from a run's two `gate` lines; none compared or a line missing fails."""
    found = {}
    for line in text.splitlines():
        match = SHADOW_LINE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise sim.SimulationError("gate-level run printed %s twice" % match.group(1))
            found[match.group(1)] = int(match.group(2))
    if set(found) != {"samples", "mismatches"}:
        raise sim.SimulationError("gate-level run printed no comparison")
    if found["samples"] == 0:
        raise sim.SimulationError("gate-level run compared no sample")
    return found["samples"], found["mismatches"]


def without_shadow(text):
    """The testbench's own log, the comparison's lines taken out."""
    return "\n".join(line for line in text.splitlines() if not line.startswith("gate "))


def gate_sources(netlist):
    library = os.path.join(os.environ["PDK_ROOT"], PLATFORM, "libs.ref", "sg13g2_stdcell", "verilog")
    return [os.path.join(library, "sg13g2_udp.v"), os.path.join(library, "sg13g2_stdcell.v"), netlist] + rtl_files()


def rtl_files():
    """Every SystemVerilog file of rtl/, those that declare a package first, as Icarus needs them."""
    folder = os.path.join(sim.ROOT, "rtl")
    files = sorted(os.path.join(folder, name) for name in os.listdir(folder) if name.endswith(".sv"))

    def declares_package(path):
        with open(path) as handle:
            return re.search(r"^\s*package\s+\w+", handle.read(), re.MULTILINE) is not None
    return [f for f in files if declares_package(f)] + [f for f in files if not declares_package(f)]


def compile_gates(folder, name, top, sources):
    image = os.path.join(folder, name + ".vvp")
    log = os.path.join(folder, name + ".build.log")
    command = ["iverilog", "-g2012", "-I", os.path.join(sim.ROOT, "tb"), "-s", top, "-s", SHADOW, "-o", image]
    with open(log, "w") as out:
        if subprocess.call(command + sources, stdout=out, stderr=subprocess.STDOUT) != 0:
            raise sim.SimulationError("iverilog failed on the gate-level run %s, see %s" % (name, log))
    return image


def gate_runs(folder, netlist_path):
    """Mismatching samples of the reset test and the cold start, each run's RTL checks passing."""
    folder = os.path.abspath(folder)
    with open(netlist_path) as handle:
        text = handle.read()
    ports = netlist_ports(text, DESIGN)
    netlist = os.path.join(folder, ROUTED + ".v")
    with open(netlist, "w") as handle:
        handle.write(renamed(text, DESIGN, ROUTED))
    mismatches = 0

    # RESET TEST
    shadow = os.path.join(folder, "reset_shadow.sv")
    with open(shadow, "w") as handle:
        handle.write(shadow_module(ports, RESET_TOP))
    sources = gate_sources(netlist) + [shadow, os.path.join(sim.ROOT, "tb", RESET_TOP + ".sv")]
    image = compile_gates(folder, "gate_reset", RESET_TOP, sources)
    log = os.path.join(folder, "gate_reset.log")
    with open(log, "w") as out:
        if subprocess.call(["vvp", "-n", image], cwd=folder, stdout=out, stderr=subprocess.STDOUT) != 0:
            raise sim.SimulationError("vvp failed, see %s" % log)
    with open(log) as handle:
        output = handle.read()
    unknowns, passed, failed = testbench.read_score(without_shadow(output))
    samples, missed = read_shadow(output)
    print("gate-level reset test: %d samples, %d mismatches; its RTL checks %d passed, %d failed, %d unknown"
          % (samples, missed, passed, failed, unknowns), file=sys.stderr)
    if failed or unknowns:
        raise sim.SimulationError("the reset test fails on the RTL itself, so the comparison is void")
    mismatches += missed

    # COLD START
    shadow = os.path.join(folder, "bench_shadow.sv")
    with open(shadow, "w") as handle:
        handle.write(shadow_module(ports, BENCH_TOP))
    plant = [os.path.join(sim.ROOT, "model", "sv", name) for name in testbench.PLANT]
    sources = gate_sources(netlist) + plant + [shadow, os.path.join(sim.ROOT, "tb", BENCH_TOP + ".sv")]
    image = compile_gates(folder, "gate_cold", BENCH_TOP, sources)
    design = testbench.read_params(os.path.join(sim.ROOT, testbench.DESIGN))
    failures, output = testbench.run_case(folder, image, "gate_cold", "cold", design, {})
    lock_time = testbench.read_lock_time(output)
    samples, missed = read_shadow(output)
    print("gate-level cold start: %d samples, %d mismatches; lock at %.3f us, %d failed RTL checks"
          % (samples, missed, lock_time, failures), file=sys.stderr)
    if failures:
        raise sim.SimulationError("the cold start fails on the RTL itself, so the comparison is void")
    mismatches += missed
    return mismatches


# FLOW
def run_flow(folder):
    """Results folder of the flow, run from synthesis to the final report."""
    work = os.path.join(folder, "orfs")
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise sim.SimulationError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    environment = dict(os.environ, TALLY_ROOT=sim.ROOT, NUM_CORES="1", OMP_NUM_THREADS="1")
    command = ["make", "-f", os.path.join(flow_home, "Makefile"), "DESIGN_CONFIG=%s" % os.path.join(
        sim.ROOT, "flow", "config.mk"), "WORK_HOME=%s" % work, "FLOW_HOME=%s" % flow_home, "finish"]
    log = os.path.join(folder, "orfs.log")
    with open(log, "w") as out:
        code = subprocess.call(command, cwd=work, env=environment, stdout=out, stderr=subprocess.STDOUT)
    if code != 0:
        with open(log) as handle:
            print("".join(handle.readlines()[-12:]), file=sys.stderr)
        raise sim.SimulationError("the OpenROAD flow failed, see %s" % log)
    return (os.path.join(work, "results", PLATFORM, DESIGN, "base"),
            os.path.join(work, "logs", PLATFORM, DESIGN, "base"))


def report_session(folder, results):
    log = os.path.join(folder, "report.log")
    environment = dict(os.environ, TALLY_RESULTS=results, TALLY_SDC=os.path.join(sim.ROOT, "flow", DESIGN + ".sdc"))
    platform = os.path.join(os.environ["FLOW_HOME"], "platforms", PLATFORM, "lib")
    environment.setdefault("SLOW_LIB_FILES", os.path.join(platform, "sg13g2_stdcell_slow_1p08V_125C.lib"))
    environment.setdefault("FAST_LIB_FILES", os.path.join(platform, "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    command = ["openroad", "-no_init", "-threads", "1", "-exit", os.path.join(sim.ROOT, "flow", "report.tcl")]
    with open(log, "w") as out:
        if subprocess.call(command, cwd=folder, env=environment, stdout=out, stderr=subprocess.STDOUT) != 0:
            raise sim.SimulationError("the report session failed, see %s" % log)
    with open(log) as handle:
        return read_report(handle.read())


def run():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(sim.ROOT, "build", "flow"))
    os.makedirs(folder, exist_ok=True)

    results, logs = run_flow(folder)
    report = report_session(folder, results)
    with open(os.path.join(logs, "5_2_route.json")) as handle:
        route_errors = read_route_errors(handle.read())
    mismatches = gate_runs(folder, os.path.join(results, "6_final.v"))

    setup, hold = worst_slacks(report)
    sim.report("setup_slack_ns", setup)
    sim.report("hold_slack_ns", hold)
    for corner in CORNERS:
        sim.report("setup_slack_%s_ns" % corner, report["slack"]["setup_%s" % corner])
        sim.report("hold_slack_%s_ns" % corner, report["slack"]["hold_%s" % corner])
        sim.report("asynchronous_slack_%s_ns" % corner, report["slack"]["asynchronous_%s" % corner])
    sim.report("route_violations", route_errors + report["route"]["antenna_nets"])
    sim.report("unconstrained", report["checks"]["unconstrained"])
    sim.report("cell_count", report["size"]["cells"])
    sim.report("cell_area_um2", report["size"]["cell_area_um2"])
    sim.report("die_area_um2", report["size"]["die_area_um2"])
    sim.report("gate_mismatches", mismatches)


if __name__ == "__main__":
    sim.main(run)
