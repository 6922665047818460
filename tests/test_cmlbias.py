import os
import sys
import types

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import cmlbias  # noqa: E402
import sim  # noqa: E402

NETLIST = """* two cells
.subckt pair VREG VSS INP INN OUTP OUTN IBS
XMB IBS IBS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XQ1 OUTN INP T1 VSS npn13G2 nx=1
XQ2 OUTP INN T1 VSS npn13G2 nx=2
XR1 VREG OUTP VSS rppd w=4u l=2u b=0
.ends pair
.subckt other A B
XQ9 A B B B npn13G2 nx=1
.ends other
"""


def test_npn_junctions_map_ports_and_inner_nodes():
    found = cmlbias.npn_junctions(NETLIST, "pair", "XI", "vreg 0 ip in cip cin ibi".split())
    assert found == [("xi.xq1", "ip", "cin"), ("xi.xq2", "in", "cip")]
    inner = cmlbias.npn_junctions(NETLIST.replace("XQ1 OUTN INP", "XQ1 PN INP"), "pair", "x0",
                                  "vreg 0 ip in cip cin ibi".split())
    assert inner[0] == ("x0.xq1", "ip", "x0.pn")


def test_npn_junctions_wrong_ports_missing_block_or_no_device_fail():
    with pytest.raises(sim.SimulationError):
        cmlbias.npn_junctions(NETLIST, "pair", "xi", "vreg 0 ip in cip cin".split())
    with pytest.raises(sim.SimulationError):
        cmlbias.npn_junctions(NETLIST, "div2q", "x0", "vreg 0".split())
    with pytest.raises(sim.SimulationError):
        cmlbias.npn_junctions(NETLIST.replace("npn13G2", "pnpMPA"), "pair", "xi", "vreg 0 ip in cip cin ibi".split())


def test_junction_measures_name_base_less_collector():
    text = cmlbias.junction_measures([("xi.xq1", "ip", "cin"), ("xi.xq2", "in", "cip")])
    assert "let vbc0 = vecmax(v(ip) - v(cin))" in text
    assert "let vbc1 = vecmax(v(in) - v(cip))" in text
    assert 'echo "vbc1 = $&vbc1"' in text


def test_worst_junction_picks_the_largest_in_either_order():
    devices = [("x0.xq3", "qn", "in"), ("xi.xq1", "ip", "cin")]
    assert cmlbias.worst_junction(devices, {"vbc0": 0.31, "vbc1": 0.42}) == ("xi.xq1", 0.42)
    assert cmlbias.worst_junction(devices, {"vbc0": 0.42, "vbc1": 0.31}) == ("x0.xq3", 0.42)
    assert cmlbias.worst_junction(devices, {"vbc0": -0.20, "vbc1": -0.05}) == ("xi.xq1", -0.05)


def test_worst_junction_missing_or_garbled_value_fails():
    devices = [("x0.xq3", "qn", "in"), ("xi.xq1", "ip", "cin")]
    with pytest.raises(sim.SimulationError):
        cmlbias.worst_junction(devices, {"vbc0": 0.31})
    with pytest.raises(sim.SimulationError):
        cmlbias.worst_junction(devices, {"vbc0": 0.31, "vbc1": float("nan")})
    with pytest.raises(sim.SimulationError):
        cmlbias.worst_junction([], {})


def test_vreg_edge_by_corner_and_unknown_corner_fails():
    assert [cmlbias.vreg(types.SimpleNamespace(name=n)) for n in ("typ", "ss", "ff")] == [2.5, 2.45, 2.55]
    with pytest.raises(sim.SimulationError):
        cmlbias.vreg(types.SimpleNamespace(name="nokit"))


def test_bandgap_feeds_the_cml_nodes_and_loads_the_ptat_outputs():
    lines = cmlbias.bandgap("ibd", "ibi", "ibq", "ibh1", "ibh2").splitlines()
    assert lines[0] == "XBGR vddh 0 vdd vbg ib0 ibd ibi ibq ib4 ib5 ibh1 ibh2 bgr"
    assert sorted(lines[1:]) == ["RIB0 ib0 0 18k", "RIB4 ib4 0 18k", "RIB5 ib5 0 18k"]


def test_bandgap_loads_every_output_left_on_its_own_name():
    lines = cmlbias.bandgap(pump="ib").splitlines()
    assert lines[0] == "XBGR vddh 0 vdd vbg ib0 ib1 ib2 ib3 ib ib5 ib6 ib7 bgr"
    assert [line.split()[0] for line in lines[1:]] == ["RIB%d" % k for k in (0, 1, 2, 3, 5, 6, 7)]
    assert all(line.endswith(" 0 18k") for line in lines[1:])
