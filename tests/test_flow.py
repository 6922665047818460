import json
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import flow  # noqa: E402
import sim  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def report_text():
    with open(os.path.join(CASES, "flow_report.log")) as handle:
        return handle.read()


# REPORT
def test_report_known_slacks_and_worst_of_both_corners():
    report = flow.read_report(report_text())
    assert report["slack"]["setup_slow"] == pytest.approx(1.2345)
    assert report["slack"]["hold_fast"] == pytest.approx(0.0712)
    assert report["size"]["cells"] == 1893
    assert report["route"]["antenna_nets"] == 0
    assert flow.worst_slacks(report) == (pytest.approx(1.2345), pytest.approx(0.0712))


@pytest.mark.parametrize("slow, fast", [(-0.86, 0.5), (0.5, -0.86)])
def test_asynchronous_paths_count_in_setup(slow, fast):
    text = report_text().replace("asynchronous_slow 2.5000", "asynchronous_slow %g" % slow)
    text = text.replace("asynchronous_fast 2.9000", "asynchronous_fast %g" % fast)
    assert flow.worst_slacks(flow.read_report(text)) == (-0.86, pytest.approx(0.0712))


@pytest.mark.parametrize("slow, fast", [(-0.25, 0.5), (0.5, -0.25)])
def test_worst_slack_in_either_order(slow, fast):
    text = report_text().replace("setup_slow 1.2345", "setup_slow %g" % slow)
    text = text.replace("setup_fast 3.5000", "setup_fast %g" % fast)
    text = text.replace("hold_slow 0.3000", "hold_slow %g" % fast)
    text = text.replace("hold_fast 0.0712", "hold_fast %g" % slow)
    assert flow.worst_slacks(flow.read_report(text)) == (-0.25, -0.25)


def test_report_missing_section_fails():
    text = "\n".join(line for line in report_text().splitlines() if not line.startswith("tally-flow size"))
    with pytest.raises(sim.SimulationError, match="section size"):
        flow.read_report(text)


def test_report_missing_corner_fails():
    text = "\n".join(line for line in report_text().splitlines() if "hold_fast" not in line)
    with pytest.raises(sim.SimulationError, match="hold_fast"):
        flow.read_report(text)


@pytest.mark.parametrize("line", ["tally-flow slack setup_slow INF", "tally-flow slack setup_slow",
                                  "tally-flow slack setup_typ 1.0", "tally-flow slack setup_slow 1.0", "tally-flow slack asynchronous_fast 1.0"])
def test_report_garbled_unknown_or_repeated_line_fails(line):
    with pytest.raises(sim.SimulationError):
        flow.read_report(report_text() + line + "\n")


def test_route_errors_known_missing_and_garbled():
    assert flow.read_route_errors(json.dumps({flow.ROUTE_ERRORS: 3, "other": 1})) == 3
    for text in (json.dumps({"other": 0}), json.dumps({flow.ROUTE_ERRORS: "0"}), json.dumps({flow.ROUTE_ERRORS: -1}),
                 "{not json"):
        with pytest.raises(sim.SimulationError):
            flow.read_route_errors(text)


# NETLIST
NETLIST = """module tally_logic (clk,
    en,
    q,
    data);
 input clk;
 input en;
 output q;
 output [1:0] data;

 sg13g2_inv_1 _1_ (.A(en),
    .Y(q));
endmodule
"""


def test_netlist_ports_and_rename():
    ports = flow.netlist_ports(NETLIST, "tally_logic")
    assert ports == [("input", None, None, "clk"), ("input", None, None, "en"), ("output", None, None, "q"),
                     ("output", 1, 0, "data")]
    text = flow.renamed(NETLIST, "tally_logic", "tally_logic_routed")
    assert text.startswith("module tally_logic_routed (clk,")
    assert "sg13g2_inv_1 _1_" in text


def test_netlist_of_another_module_or_two_fails():
    with pytest.raises(sim.SimulationError):
        flow.netlist_ports(NETLIST, "other")
    with pytest.raises(sim.SimulationError):
        flow.netlist_ports(NETLIST + NETLIST.replace("tally_logic", "extra"), "tally_logic")
    with pytest.raises(sim.SimulationError):
        flow.netlist_ports(NETLIST.replace(" input en;", " inout en;"), "tally_logic")


def test_shadow_lines_known_missing_and_empty():
    assert flow.read_shadow("x\ngate samples = 40\ngate mismatches = 3\n") == (40, 3)
    for text in ("gate samples = 40\n", "gate samples = 0\ngate mismatches = 0\n",
                 "gate samples = 4\ngate mismatches = 0\ngate mismatches = 0\n"):
        with pytest.raises(sim.SimulationError):
            flow.read_shadow(text)
    assert flow.without_shadow("a\ngate samples = 1\n3 passed, 0 failed") == "a\n3 passed, 0 failed"


# SHADOW IN ICARUS
# A reference that inverts EN against a "routed" copy that buffers it: every sample from the first known output on
# differs, 100 of them over the run at 1 ns, and an equal copy differs at none.
REFERENCE = """`timescale 1ns / 1ps
module tally_logic (input logic clk, input logic en, output logic q, output logic [1:0] data);
  assign q = ~en;
  assign data = {en, clk};
endmodule
module top;
  logic clk = 1'b0, en;
  logic q;
  logic [1:0] data;
  tally_logic dut (.*);
  always #5 clk = ~clk;
  initial begin
    #2.1 en = 1'b0;
    #100 $finish;
  end
endmodule
"""
ROUTED_WRONG = """`timescale 1ns / 1ps
module tally_logic_routed (input clk, input en, output q, output [1:0] data);
  assign q = en;
  assign data = {en, clk};
endmodule
"""


@pytest.mark.parametrize("routed, expected", [(ROUTED_WRONG, 100), (ROUTED_WRONG.replace("= en;", "= ~en;"), 0)])
def test_shadow_counts_differing_samples(tmp_path, routed, expected):
    ports = flow.netlist_ports(NETLIST, "tally_logic")
    files = {"reference.sv": REFERENCE, "routed.sv": routed, "shadow.sv": flow.shadow_module(ports, "top")}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    image = str(tmp_path / "image.vvp")
    subprocess.check_call(["iverilog", "-g2012", "-s", "top", "-s", flow.SHADOW, "-o", image]
                          + [str(tmp_path / name) for name in files])
    output = subprocess.check_output(["vvp", "-n", image], universal_newlines=True)
    samples, mismatches = flow.read_shadow(output)
    assert samples == 100
    assert mismatches == expected
