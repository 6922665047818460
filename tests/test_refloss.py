import bisect
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import cosim  # noqa: E402
import detector  # noqa: E402
import measure  # noqa: E402
import refloss  # noqa: E402
import sim  # noqa: E402

NS = 1e-9
VDD = 1.2
HALF = VDD / 2
CODES = {"ST_WARM": 9, "ST_BIAS": 2, "ST_SEARCH": 3}
LATENCY = 2 * NS


def case(name):
    return [found for found in refloss.cases() if found["name"] == name][0]


def figures(times, w, name, codes=CODES, latency=LATENCY):
    return refloss.deck_figures(times, w, HALF, case(name), codes, latency)


def levels(times, toggles, initial=False, low=0.0, high=VDD):
    """A waveform that starts at initial and toggles at each of the given times."""
    toggles = sorted(toggles)
    return [high if (bisect.bisect_right(toggles, t) % 2 == 1) != initial else low for t in times]


def pulses(rises, width):
    return sorted([r for r in rises] + [r + width for r in rises])


# SYNTHETIC DECKS
# A warm deck as warm_low at typ: REF's 12 edges, 200 ns stopped low, CKS0 chattering three times, REF_LOST from
# 79.8 to 256.8 ns, EN_SS gated 50 ps inside LATENCY and back on the fourth CKS0 edge, LD_RST falling on the fifth.
WARM_BACK = 256.05 * NS
WARM_FALL = 256.8 * NS
WARM_EDGES = [266.6 * NS + k * 10 * NS for k in range(8)]
GATE = 79.8 * NS + LATENCY - 0.05 * NS


def warm_waves(en_ss=None, ld_rst=None, lock=(), state6=(), lost=(79.8 * NS, WARM_FALL), chatter=None,
               step=20e-12):
    times = [k * step for k in range(int(336 * NS / step) + 1)]
    ref_rises = [1.05 * NS + k * 5 * NS for k in range(12)] + [WARM_BACK + k * 5 * NS for k in range(17)]
    cks0 = [6.6 * NS + k * 10 * NS for k in range(6)]
    cks0 += [133.2 * NS, 189.2 * NS, 244.8 * NS] if chatter is None else list(chatter)
    cks0 += WARM_EDGES
    w = {name: [0.0] * len(times) for name in refloss.SAVED}
    w["ref"] = levels(times, pulses(ref_rises, 2.5 * NS), low=-0.4, high=0.4)
    w["cks0"] = levels(times, pulses(cks0, 5 * NS))
    w["lost"] = levels(times, list(lost))
    w["en_ss"] = levels(times, [0.1 * NS, GATE, WARM_EDGES[3] + 0.13 * NS] if en_ss is None else en_ss)
    w["ld_rst"] = levels(times, [0.1 * NS, 16.7 * NS, 244.9 * NS, WARM_EDGES[4] + 0.13 * NS]
                         if ld_rst is None else ld_rst)
    w["lock"] = levels(times, list(lock))
    w["rg_rdata7"] = levels(times, [0.1 * NS])
    w["rg_rdata4"] = levels(times, [], initial=True)
    w["rg_rdata6"] = levels(times, list(state6))
    return times, w


# A BIAS deck as bias_low: REF's 24 edges, back at 316.05 ns, REF_LOST falling at 316.8 ns; BIAS ends on the 104th
# CKS0 edge after that, and STATUS shows SEARCH one edge later.
BIAS_FALL = 316.8 * NS
BIAS_EDGES = [326.6 * NS + k * 10 * NS for k in range(107)]


def bias_waves(exit_edge=104, step=50e-12):
    times = [k * step for k in range(int(1386 * NS / step) + 1)]
    ref_rises = [1.05 * NS + k * 5 * NS for k in range(24)] + [316.05 * NS + k * 5 * NS for k in range(214)]
    cks0 = [6.6 * NS + k * 10 * NS for k in range(12)] + [190 * NS, 245 * NS, 292 * NS] + BIAS_EDGES
    w = {name: [0.0] * len(times) for name in refloss.SAVED}
    w["ref"] = levels(times, pulses(ref_rises, 2.5 * NS), low=-0.4, high=0.4)
    w["cks0"] = levels(times, pulses(cks0, 5 * NS))
    w["lost"] = levels(times, [139.8 * NS, BIAS_FALL])
    w["en_h"] = levels(times, [BIAS_EDGES[exit_edge - 1] + 0.13 * NS])
    w["rg_rdata5"] = levels(times, [76.7 * NS])
    w["rg_rdata4"] = levels(times, [BIAS_EDGES[exit_edge] + 0.13 * NS])
    return times, w


def test_warm_deck_with_a_good_hold_has_no_failure():
    times, w = warm_waves()
    found = figures(times, w, "warm_low")
    assert found["failures"] == 0
    assert found["cks0_edges"] == 3
    assert found["lost_ns"] == pytest.approx(79.8 - 56.05, abs=0.02)
    assert found["resume_ns"] == pytest.approx(WARM_EDGES[4] / NS + 0.13 - 256.05, abs=0.02)
    assert found["gate_ns"] == pytest.approx(1.95, abs=0.02)
    assert found["edge_after_lost_ns"] == pytest.approx(133.2 - 79.8, abs=0.02)


def test_first_edge_after_ref_lost_skips_earlier_ones():
    times, w = warm_waves(chatter=[70 * NS, 101.5 * NS, 189.2 * NS])
    assert figures(times, w, "warm_low")["edge_after_lost_ns"] == pytest.approx(101.5 - 79.8, abs=0.02)
    times, w = warm_waves(chatter=[])
    assert figures(times, w, "warm_low")["edge_after_lost_ns"] is None


def test_enable_back_before_the_fourth_rising_edge_fails():
    # 2 ns before the fourth rising edge and after the fall before it: counted on falling edges this would pass
    times, w = warm_waves(en_ss=[0.1 * NS, GATE, WARM_EDGES[3] - 2 * NS])
    assert figures(times, w, "warm_low")["failures"] == 1
    times, w = warm_waves(en_ss=[0.1 * NS, GATE, WARM_EDGES[3] + 0.13 * NS])
    assert figures(times, w, "warm_low")["failures"] == 0


def test_enable_must_fall_within_the_latency():
    times, w = warm_waves(en_ss=[0.1 * NS, 79.8 * NS + 1.9 * NS, WARM_EDGES[3] + 0.13 * NS])
    assert figures(times, w, "warm_low")["failures"] == 0
    times, w = warm_waves(en_ss=[0.1 * NS, 79.8 * NS + 2.1 * NS, WARM_EDGES[3] + 0.13 * NS])
    assert figures(times, w, "warm_low")["failures"] == 1
    times, w = warm_waves()
    assert figures(times, w, "warm_low", latency=1.9 * NS)["failures"] == 1
    assert figures(times, w, "warm_low", latency=2.0 * NS)["failures"] == 0


def test_enable_falling_well_inside_the_latency_fails():
    times, w = warm_waves(en_ss=[0.1 * NS, 79.8 * NS + 1.5 * NS, WARM_EDGES[3] + 0.13 * NS])
    with pytest.raises(sim.SimulationError):
        figures(times, w, "warm_low")
    assert figures(times, w, "warm_low", latency=1.6 * NS)["gate_ns"] == pytest.approx(1.5, abs=0.02)


def test_lock_pulse_under_the_hold_counts_once():
    times, w = warm_waves(lock=[150 * NS, 150.5 * NS])
    assert figures(times, w, "warm_low")["failures"] == 1
    times, w = warm_waves(lock=[320 * NS, 330 * NS])
    assert figures(times, w, "warm_low")["failures"] == 0


def test_state_moved_by_chatter_counts_each_change():
    times, w = warm_waves(state6=[133.7 * NS, 189.7 * NS])
    assert figures(times, w, "warm_low")["failures"] == 2
    # a state left for good also fails the end state
    times, w = warm_waves(state6=[133.7 * NS])
    assert figures(times, w, "warm_low")["failures"] == 2


def test_window_restarted_early_late_or_never_fails():
    for fall in (WARM_EDGES[1], WARM_EDGES[6]):
        times, w = warm_waves(ld_rst=[0.1 * NS, 16.7 * NS, 244.9 * NS, fall + 0.13 * NS])
        assert figures(times, w, "warm_low")["failures"] == 1
    for fall in (WARM_EDGES[3], WARM_EDGES[5]):
        times, w = warm_waves(ld_rst=[0.1 * NS, 16.7 * NS, 244.9 * NS, fall + 0.13 * NS])
        assert figures(times, w, "warm_low")["failures"] == 0
    times, w = warm_waves(ld_rst=[0.1 * NS, 16.7 * NS, 244.9 * NS])
    found = figures(times, w, "warm_low")
    assert found["failures"] == 1
    assert found["resume_ns"] is None


def test_enable_left_low_after_the_return_fails():
    times, w = warm_waves(en_ss=[0.1 * NS, GATE])
    assert figures(times, w, "warm_low")["failures"] == 1


def test_ref_lost_that_never_falls_fails_the_resume():
    times, w = warm_waves(lost=[79.8 * NS])
    assert figures(times, w, "warm_low")["failures"] == 2


def test_no_chatter_is_counted_as_none():
    times, w = warm_waves(chatter=[])
    assert figures(times, w, "warm_low")["cks0_edges"] == 0


def test_bias_deck_resumes_on_its_edge_and_not_earlier_or_later():
    for edge, failures in ((104, 0), (103, 0), (105, 0), (94, 1), (102, 1), (106, 1)):
        times, w = bias_waves(exit_edge=edge)
        found = figures(times, w, "bias_low")
        assert found["failures"] == failures, edge
    times, w = bias_waves()
    found = figures(times, w, "bias_low")
    assert found["resume_ns"] == pytest.approx(BIAS_EDGES[103] / NS + 0.13 - 316.05, abs=0.05)


def test_bias_end_follows_the_package():
    assert case("bias_low")["resume"] == ("EN_H", True, refloss.package_value("BIAS_CYCLES") + 4)
    assert case("warm_low")["resume"] == ("LD_RST", False, 5)


def test_wrong_state_before_the_loss_missing_vector_or_missing_loss_fails():
    times, w = warm_waves()
    with pytest.raises(sim.SimulationError):
        figures(times, w, "warm_low", dict(CODES, ST_WARM=8))
    short = dict(w)
    del short["lost"]
    with pytest.raises(sim.SimulationError):
        figures(times, short, "warm_low")
    times, w = warm_waves(lost=[])
    with pytest.raises(sim.SimulationError):
        figures(times, w, "warm_low")
    times, w = warm_waves(en_ss=[])
    with pytest.raises(sim.SimulationError):
        figures(times, w, "warm_low")


def test_loss_span_finds_the_gap_and_fails_without_one():
    times, w = warm_waves()
    last, back, chatter = refloss.loss_span(times, w["ref"], w["cks0"], HALF)
    assert last == pytest.approx(56.05 * NS, abs=0.02 * NS)
    assert back == pytest.approx(256.05 * NS, abs=0.02 * NS)
    assert [x / NS for x in chatter] == pytest.approx([133.2, 189.2, 244.8], abs=0.02)
    running = levels(times, pulses([1.05 * NS + k * 5 * NS for k in range(60)], 2.5 * NS), low=-0.4, high=0.4)
    with pytest.raises(sim.SimulationError):
        refloss.loss_span(times, running, w["cks0"], HALF)


def test_high_within_and_its_window():
    times = [k * 0.1 * NS for k in range(101)]
    pulse = levels(times, [4.05 * NS, 4.55 * NS])
    assert refloss.high_within(times, pulse, HALF, 3 * NS, 5 * NS)
    assert not refloss.high_within(times, pulse, HALF, 5 * NS, 9 * NS)
    assert not refloss.high_within(times, pulse, HALF, 1 * NS, 4 * NS)
    with pytest.raises(sim.SimulationError):
        refloss.high_within(times, pulse, HALF, 5 * NS, 4 * NS)


def test_read_codes_take_the_first_bit_as_msb():
    times = [k * 0.1 * NS for k in range(11)]
    one, zero = [VDD] * 11, [0.0] * 11
    assert refloss.read_codes(times, [one, zero, zero, one], HALF, [0.5 * NS]) == [9]
    assert refloss.read_codes(times, [zero, zero, one, zero], HALF, [0.5 * NS]) == [2]
    assert refloss.changes([9, 9, 13, 9]) == 2
    assert refloss.changes([9]) == 0


def test_package_values_and_missing_ones():
    text = "localparam int BIAS_CYCLES     = 100;  // 1 us\n    ST_WARM     = 4'd9,\n    ST_FAIL = 4'd10,\n"
    assert refloss.package_value("BIAS_CYCLES", text) == 100
    assert refloss.package_value("ST_WARM", text) == 9
    with pytest.raises(sim.SimulationError):
        refloss.package_value("ST_BIAS", text)
    with pytest.raises(sim.SimulationError):
        refloss.package_value("ST_WARM", text + "ST_WARM = 4'd3;\n")
    assert refloss.package_value("ST_SEARCH") == 3
    assert refloss.package_value("ADDR_STATUS") == 2


def test_ref_stops_and_returns_on_its_grid():
    span, until = 200 * NS, 400 * NS
    for before, stop_high in ((12, False), (8, True)):
        points = refloss.ref_points(before, stop_high, span, until)
        times = [k * 10e-12 for k in range(int(until / 10e-12))]
        values = []
        for t in times:
            k = bisect.bisect_right([p[0] for p in points], t) - 1
            (t0, v0), (t1, v1) = points[k], points[min(k + 1, len(points) - 1)]
            values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v0)
        rises = measure.crossings(times, values, 0.0, True)
        last = detector.REF_EDGE + (before - 1) * detector.T_REF
        assert len([x for x in rises if x <= last + 1 * NS]) == before
        assert not [x for x in rises if last + 1 * NS < x < last + span - 1 * NS]
        assert min(x for x in rises if x > last + 1 * NS) == pytest.approx(last + span, abs=0.01 * NS)
        assert max(rises) > until - detector.T_REF
        held = [v for t, v in zip(times, values) if last + 10 * NS < t < last + span - 10 * NS]
        assert set(held) == {0.4 if stop_high else -0.4}


def test_ref_return_that_overlaps_fails():
    with pytest.raises(sim.SimulationError):
        refloss.ref_points(12, False, 0.5 * detector.T_REF, 200 * NS)
    assert refloss.pwl_points(detector.ref_source(2))[:3] == [(0.0, 0.0), (0.4e-9, -0.4), (1e-9, -0.4)]


@pytest.mark.parametrize("line", ["VREF src 0 SIN(0 1 1e6)", "VREF src 0 PWL(0 0 1e-9)",
                                  "VREF src 0 PWL(0 0 1e-9 1 1e-9 0)", "VREF src 0 PWL(0 0 1e-9 x)"])
def test_garbled_ref_source_fails(line):
    with pytest.raises(sim.SimulationError):
        refloss.pwl_points(line)


def test_drives_and_register_writes():
    lines = refloss.drive("RST_N", [(0.0, True), (0.5 * NS, False), (20 * NS, True)], VDD)
    assert lines[0] == "V_rst_n rst_n_drive 0 PWL(0 1.2 5e-10 1.2 5.5e-10 0 2e-08 0 2.005e-08 1.2)"
    assert lines[1] == "R_rst_n rst_n_drive rst_n %d" % refloss.SOURCE_OHMS
    with pytest.raises(sim.SimulationError):
        refloss.drive("PG", [(1 * NS, True)], VDD)
    changes = refloss.register_drives(2, [(40 * NS, 60 * NS, 0, 0x81)])
    assert changes["RG_ADDR1"] == [(0.0, True), (40 * NS, False), (60 * NS, True)]
    assert changes["RG_ADDR0"] == [(0.0, False), (40 * NS, False), (60 * NS, False)]
    assert changes["RG_WDATA7"] == [(0.0, False), (40 * NS, True), (60 * NS, False)]
    assert changes["RG_WDATA0"] == [(0.0, False), (40 * NS, True), (60 * NS, False)]
    assert changes["RG_WDATA1"][1] == (40 * NS, False)
    assert changes["RG_WE"] == [(0.0, False), (40 * NS, True), (60 * NS, False)]


def test_logic_nodes_follow_the_port_list(monkeypatch):
    nodes = refloss.logic_nodes()
    assert len(nodes) == len(cosim.PORTS)
    assert nodes[cosim.PORTS.index("CLK")] == "cks0"
    assert nodes[cosim.PORTS.index("REF_LOST")] == "lost"
    assert nodes[cosim.PORTS.index("VSS")] == "0"
    assert nodes[cosim.PORTS.index("RG_RDATA7")] == "rg_rdata7"
    monkeypatch.setattr(cosim, "PORTS", cosim.PORTS[:4] + ("NEW_IN",) + cosim.PORTS[4:])
    assert refloss.logic_nodes()[4] == "new_in"


# BOUND AND BRIDGE
SDC_LINE = ("set_max_delay 2.0 -ignore_clock_latency -from [get_ports ref_lost] -to [get_ports {en_ss en_fll pfd_en "
            "cnt_en lock}]\n")


def test_bound_read_from_the_sdc():
    assert refloss.sdc_bound("# REF_LOST\n" + SDC_LINE) == pytest.approx(2e-9)
    assert refloss.sdc_bound(SDC_LINE.replace("2.0", "3.5")) == pytest.approx(3.5e-9)
    assert 0 < refloss.sdc_bound() < refloss.LOGIC_CYCLE


@pytest.mark.parametrize("text", ["", SDC_LINE + SDC_LINE, SDC_LINE.replace("lock}", "lock byp}"),
                                  SDC_LINE.replace(" lock}", "}"), SDC_LINE.replace("2.0", "two"),
                                  SDC_LINE.replace("2.0", "0"), SDC_LINE.replace("ref_lost", "pg")])
def test_missing_or_garbled_bound_fails(text):
    with pytest.raises(sim.SimulationError):
        refloss.sdc_bound(text)


def test_ref_lost_bridge_leaves_the_logic_and_one_step_to_the_bound():
    assert refloss.bridge_seconds("100p") == pytest.approx(100e-12)
    assert refloss.bridge_seconds("1.5n") == pytest.approx(1.5e-9)
    with pytest.raises(sim.SimulationError):
        refloss.bridge_seconds("10 ps")
    spent = refloss.bridge_seconds(cosim.LOGIC_DELAY) + refloss.bridge_seconds(cosim.OUTPUT_EDGE)
    assert refloss.ref_lost_delay(2 * NS) == pytest.approx(2 * NS - spent - refloss.STEP)
    assert refloss.ref_lost_delay(2 * NS) == pytest.approx(1.8 * NS)
    with pytest.raises(sim.SimulationError):
        refloss.ref_lost_delay(spent)


def test_subckt_delays_ref_lost_alone():
    plain = cosim.subckt_text("/lib.so")
    late = cosim.subckt_text("/lib.so", ref_lost_delay=1.8 * NS)
    assert "tally_logic_in_lost" not in plain
    assert "A_in_lost [REF_LOST] [d_ref_lost] tally_logic_in_lost" in late
    assert "rise_delay=1.8e-09 fall_delay=1.8e-09" in late
    bridged = [word for word in late.split("A_in [")[1].split("]")[0].split() if word != "+"]
    assert "REF_LOST" not in bridged and "CLK" in bridged and len(bridged) == len(cosim.INPUTS) - 1
    assert "REF_LOST" in plain.split("A_in [")[1].split("]")[0].split()
    core = lambda text: [word for word in text.split("A_core [")[1].split("]")[0].split() if word != "+"]
    assert core(late) == core(plain) == ["d_" + name.lower() for name in cosim.INPUTS]
    with pytest.raises(sim.SimulationError):
        cosim.subckt_text("/lib.so", ref_lost_delay=0.0)
