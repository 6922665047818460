import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import pump  # noqa: E402
import pump_decks  # noqa: E402
import sim  # noqa: E402


def crossings(lo_up, lo_down, hi_up, hi_down):
    return {"lo_up": lo_up, "lo_down": lo_down, "hi_up": hi_up, "hi_down": hi_down}


def test_vimon_errors_known_thresholds():
    low, high = pump.vimon_errors(crossings(0.61, 0.61, 1.88, 1.88))
    assert low == pytest.approx(0.010)
    assert high == pytest.approx(-0.020)


def test_vimon_errors_against_window_edges_not_old_ones():
    low, high = pump.vimon_errors(crossings(0.6, 0.6, 1.9, 1.9))
    assert low == pytest.approx(0.0, abs=1e-12)
    assert high == pytest.approx(0.0, abs=1e-12)


def test_vimon_errors_pick_larger_direction_in_both_orders():
    low, high = pump.vimon_errors(crossings(0.605, 0.58, 1.93, 1.895))
    assert low == pytest.approx(-0.020)
    assert high == pytest.approx(0.030)
    low, high = pump.vimon_errors(crossings(0.58, 0.605, 1.895, 1.93))
    assert low == pytest.approx(-0.020)
    assert high == pytest.approx(0.030)


@pytest.mark.parametrize("name", ["lo_up", "lo_down", "hi_up", "hi_down"])
def test_vimon_errors_missing_crossing_fails(name):
    results = crossings(0.6, 0.6, 1.9, 1.9)
    del results[name]
    with pytest.raises(sim.SimulationError):
        pump.vimon_errors(results)


def test_vimon_errors_garbled_crossing_fails():
    with pytest.raises(sim.SimulationError):
        pump.vimon_errors(crossings(math.nan, 0.6, 1.9, 1.9))


def pfd_output(level_at, stop=17e-9, step=2e-12):
    times = [k * step for k in range(int(stop / step) + 1)]
    return times, [level_at(t) for t in times]


def test_pfd_off_level_held_high_quiet_and_pulse():
    times, held = pfd_output(lambda t: 1.2)
    assert pump.highest_share(times, held, pump.PFD_ENABLE_S, 1.2) == pytest.approx(100.0)
    times, quiet = pfd_output(lambda t: 0.012)
    assert pump.highest_share(times, quiet, pump.PFD_ENABLE_S, 1.2) == pytest.approx(1.0)
    times, pulse = pfd_output(lambda t: 0.9 if 6e-9 <= t < 6.15e-9 else 0.0)
    assert pump.highest_share(times, pulse, pump.PFD_ENABLE_S, 1.2) == pytest.approx(75.0)
    times, late = pfd_output(lambda t: 1.2 if t > 9e-9 else 0.0)
    assert pump.highest_share(times, late, pump.PFD_ENABLE_S, 1.2) == pytest.approx(0.0)


def test_pfd_off_level_short_late_or_garbled_fails():
    times, quiet = pfd_output(lambda t: 0.0)
    with pytest.raises(sim.SimulationError):
        pump.highest_share(times[:100], quiet[:100], pump.PFD_ENABLE_S, 1.2)
    with pytest.raises(sim.SimulationError):
        pump.highest_share(times[100:], quiet[100:], pump.PFD_ENABLE_S, 1.2)
    with pytest.raises(sim.SimulationError):
        pump.highest_share(times, quiet[:-1], pump.PFD_ENABLE_S, 1.2)
    with pytest.raises(sim.SimulationError):
        pump.highest_share(times, quiet[:50] + [math.nan] + quiet[51:], pump.PFD_ENABLE_S, 1.2)


# TURN-ON KICK
EDGE = 15e-9
K_P = 40e6
K_I = 160e6


def turnon_waves(vp_bump=-0.1, vp_tau=3e-9, vi_step=-1e-3, vi_tau=5e-9, vp_static=0.0, vi_slope=0.0, step=50e-12,
                 stop=150e-9):
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    vp, vi = [], []
    for t in times:
        age = t - EDGE
        if age < 0:
            vp.append(1.25)
            vi.append(1.3)
        else:
            vp.append(1.25 + vp_static + vp_bump * math.exp(-age / vp_tau))
            vi.append(1.3 + vi_step * (1 - math.exp(-age / vi_tau)) + vi_slope * age)
    return times, vp, vi


def test_kick_known_bump_and_step():
    times, vp, vi = turnon_waves()
    found = pump.kick(times, vp, vi, EDGE, K_P, K_I)
    assert found["vi_step_v"] == pytest.approx(-1e-3, rel=1e-3)
    assert found["vp_area_vs"] == pytest.approx(-0.1 * 3e-9, rel=1e-3)
    assert found["vi_area_vs"] == pytest.approx(1e-3 * 5e-9, rel=1e-3)
    assert found["phase_deg"] == pytest.approx(360 * (K_P * -3e-10 + K_I * 5e-12), rel=1e-3)
    assert found["phase_deg"] == pytest.approx(-4.032, rel=1e-3)
    assert found["ferr_hz"] == pytest.approx(-160e3, rel=1e-3)


def test_kick_leaves_out_the_pump_offset():
    times, vp, vi = turnon_waves(vp_static=2e-3, vi_slope=2.5e3)
    found = pump.kick(times, vp, vi, EDGE, K_P, K_I)
    assert found["vp_static_v"] == pytest.approx(2e-3, rel=1e-3)
    assert found["vi_slope_v_per_s"] == pytest.approx(2.5e3, rel=1e-3)
    assert found["phase_deg"] == pytest.approx(-4.032, rel=1e-3)
    assert found["ferr_hz"] == pytest.approx(-160e3, rel=1e-3)


def test_kick_signs_follow_the_waveforms():
    times, vp, vi = turnon_waves(vp_bump=0.1, vi_step=1e-3)
    found = pump.kick(times, vp, vi, EDGE, K_P, K_I)
    assert found["phase_deg"] == pytest.approx(4.032, rel=1e-3)
    assert found["ferr_hz"] == pytest.approx(160e3, rel=1e-3)
    times, vp, vi = turnon_waves(vp_bump=0.0, vi_step=-1e-3, vi_tau=1e-12)
    assert pump.kick(times, vp, vi, EDGE, K_P, K_I)["phase_deg"] == pytest.approx(0.0, abs=0.01)


def test_kick_gains_not_swapped():
    times, vp, vi = turnon_waves()
    swapped = pump.kick(times, vp, vi, EDGE, K_I, K_P)
    assert swapped["ferr_hz"] == pytest.approx(-40e3, rel=1e-3)
    assert swapped["phase_deg"] != pytest.approx(-4.032, rel=0.1)


def test_kick_short_garbled_or_bad_gains_fail():
    times, vp, vi = turnon_waves()
    with pytest.raises(sim.SimulationError):
        pump.kick(times, vp, vi, EDGE + 10e-9, K_P, K_I)
    with pytest.raises(sim.SimulationError):
        pump.kick(times[:1000], vp[:1000], vi[:1000], EDGE, K_P, K_I)
    with pytest.raises(sim.SimulationError):
        pump.kick(times, vp[:-1], vi, EDGE, K_P, K_I)
    with pytest.raises(sim.SimulationError):
        pump.kick(times, vp[:500] + [math.nan] + vp[501:], vi, EDGE, K_P, K_I)
    with pytest.raises(sim.SimulationError):
        pump.kick(times, vp, vi, EDGE, -K_P, K_I)
    with pytest.raises(sim.SimulationError):
        pump.kick(times, vp, vi, EDGE, K_P, 0.0)


def write_turnon(folder, times, columns):
    with open(os.path.join(folder, "turnon.txt"), "w") as handle:
        for k, t in enumerate(times):
            handle.write(" ".join("%.9e %.9e" % (t, column[k]) for column in columns) + "\n")


def test_turnon_waveforms_read_the_edge(tmp_path):
    times, vp, vi = turnon_waves()
    enable = [1.2 if t > EDGE else 0.0 for t in times]
    bypass = [2.5 if t > EDGE + 1e-9 else 0.0 for t in times]
    write_turnon(str(tmp_path), times, [vp, vi, enable, bypass])
    read_times, read_vp, read_vi, edge = pump.turnon_waveforms(str(tmp_path), 1.2)
    assert edge == pytest.approx(EDGE, abs=60e-12)
    assert read_vp[-1] == pytest.approx(vp[-1])
    assert read_vi[-1] == pytest.approx(vi[-1])


def test_turnon_waveforms_missing_or_without_edges_fail(tmp_path):
    with pytest.raises(sim.SimulationError):
        pump.turnon_waveforms(str(tmp_path), 1.2)
    times, vp, vi = turnon_waves()
    write_turnon(str(tmp_path), times, [vp, vi, [0.0] * len(times), [2.5 if t > EDGE else 0.0 for t in times]])
    with pytest.raises(sim.SimulationError):
        pump.turnon_waveforms(str(tmp_path), 1.2)
    write_turnon(str(tmp_path), times, [vp, vi, [1.2 if t > EDGE else 0.0 for t in times], [0.0] * len(times)])
    with pytest.raises(sim.SimulationError):
        pump.turnon_waveforms(str(tmp_path), 1.2)
    with open(os.path.join(str(tmp_path), "turnon.txt"), "a") as handle:
        handle.write("1.5e-07 1.25 1.5e-07\n")
    with pytest.raises(sim.SimulationError):
        pump.turnon_waveforms(str(tmp_path), 1.2)


def test_missing_cells_names_the_absent_ones(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gmpump VREG VDD\n.ends gmpump\n.SUBCKT VCO VREG VSS\n.ends\n* .subckt sspd in a comment\n")
    assert pump.missing_cells(str(netlist), ("gmpump", "vco", "sspd", "div2q")) == ["sspd", "div2q"]
    assert pump.missing_cells(str(netlist), ("vco", "gmpump")) == []


def test_missing_cells_without_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        pump.missing_cells(str(tmp_path / "none.spice"), ("vco",))


def test_tank_fit_known_gains():
    k_p, k_i, centre = pump.tank_fit(6.396e9, 6.404e9, 6.412e9)
    assert k_p == pytest.approx(40e6)
    assert k_i == pytest.approx(160e6)
    assert centre == pytest.approx(6.4e9)


def test_tank_fit_swapped_or_flat_fails():
    with pytest.raises(sim.SimulationError):
        pump.tank_fit(6.404e9, 6.396e9, 6.412e9)
    with pytest.raises(sim.SimulationError):
        pump.tank_fit(6.396e9, 6.404e9, 6.396e9)
    with pytest.raises(sim.SimulationError):
        pump.tank_fit(6.396e9, 6.404e9, math.nan)


def test_lock_step_towards_the_target():
    assert pump.lock_step(1.25, 6.388e9, 160e6) == pytest.approx(1.325)
    assert pump.lock_step(1.25, 6.424e9, 160e6) == pytest.approx(1.1)
    with pytest.raises(sim.SimulationError):
        pump.lock_step(1.25, 6.2e9, 160e6)
    with pytest.raises(sim.SimulationError):
        pump.lock_step(1.25, 6.5e9, 160e6)


# GMPUMP AT THE TOP'S BIAS
def bank_samples(early, late, count=6):
    """(edge, level) pairs one reference period apart: early levels, then two late ones."""
    levels = [early] * (count - 2) + [late, late]
    return [(k * 5e-9, level) for k, level in enumerate(levels)]


def test_held_level_takes_the_last_samples_of_every_bank():
    banks = [bank_samples(0.50, 0.54), bank_samples(0.51, 0.56), bank_samples(0.49, 0.52), bank_samples(0.52, 0.58)]
    assert pump_decks.held_level(banks, 1.2) == pytest.approx(0.55, abs=1e-12)
    shuffled = [list(reversed(samples)) for samples in banks]
    assert pump_decks.held_level(shuffled, 1.2) == pytest.approx(0.55, abs=1e-12)
    assert pump_decks.held_level(banks, 1.2, last=6) == pytest.approx((4 * 2.02 + 2 * 2.20) / 24, abs=1e-12)


def test_held_level_short_garbled_or_out_of_range_fails():
    with pytest.raises(sim.SimulationError):
        pump_decks.held_level([], 1.2)
    with pytest.raises(sim.SimulationError):
        pump_decks.held_level([bank_samples(0.5, 0.55), [(0.0, 0.55)]], 1.2)
    garbled = bank_samples(0.5, 0.55)
    garbled[-1] = (garbled[-1][0], math.nan)
    with pytest.raises(sim.SimulationError):
        pump_decks.held_level([bank_samples(0.5, 0.55), garbled], 1.2)
    with pytest.raises(sim.SimulationError):
        pump_decks.held_level([bank_samples(0.5, 1.3)], 1.2)
    with pytest.raises(sim.SimulationError):
        pump_decks.held_level([bank_samples(0.5, -0.1)], 1.2)


class Corner:
    name = "nokit"
    vdd = 1.2
    vddh = 3.3
    header = "header.spice"
    netlist = "cells.spice"
    folder = "run"


def test_gmpump_deck_biased_from_bgr_at_the_given_levels():
    text = pump_decks.gmpump_deck(Corner(), 2.517, 0.524)
    lines = text.splitlines()
    assert "IBIAS" not in text
    assert "XBGR vddh 0 vdd vbg ib0 ib1 ib2 ib3 ib ib5 ib6 ib7 bgr" in lines
    assert "X1 vreg vdd 0 vap van vbp vbn cks0 cks1 en t1 t0 ip ii ib gmpump" in lines
    assert "VREGS vreg_s 0 2.517" in lines
    for source in ("VAP sap 0 0.524", "VAN san 0 0.524", "VBP sbp 0 0.524", "VBN sbn 0 0.524"):
        assert source in lines
    assert "dc vap 0.474 0.574 0.05" in lines and "dc vbp 0.474 0.574 0.05" in lines
    assert "dc vip 0.5 2 0.25 vap 0.474 0.574 0.05" in lines
    assert "0.6" not in " ".join(line for line in lines if line.startswith(("VA", "VB", "dc")))


def test_gmpump_deck_shunts_every_node_before_its_analyses():
    lines = pump_decks.gmpump_deck(Corner(), 2.517, 0.524).splitlines()
    assert ".options rshunt=1e12" in lines
    assert lines.index(".options rshunt=1e12") < lines.index(".control")


def test_turnon_deck_biases_gmpump_from_bgr_with_the_tail_off():
    lines = pump.turnon_deck(Corner(), 1.32).splitlines()
    assert "XBGR vddh 0 vdd vbg ib0 ib1 ib2 ib3 ib ib5 ib6 ib7 bgr" in lines
    assert "X1 vreg vdd 0 vap van vbp vbn cks0 cks1 en_ss t1 t0 ipump iint ib gmpump" in lines
    assert "VIBT ibt 0 0" in lines and "RIB0 ib0 0 18k" in lines
    assert not [line for line in lines if line.startswith("I")]


def test_turnon_deck_holds_the_inputs_at_the_held_level_of_typ():
    lines = pump.turnon_deck(Corner(), 1.32).splitlines()
    assert "VHOLD hold 0 0.34" in lines
    for resistor in ("RAP hold vap 1k", "RAN hold van 1k", "RBP hold vbp 1k", "RBN hold vbn 1k"):
        assert resistor in lines


def test_regulated_vreg_reads_the_17_ma_point(monkeypatch):
    monkeypatch.setattr(sim, "run_deck", lambda folder, text: {"vreg_0": 2.530, "vreg_1": 2.518, "vreg_2": 2.511})
    assert pump.regulated_vreg(Corner()) == pytest.approx(2.518)


@pytest.mark.parametrize("results", [{"vreg_0": 2.53}, {"vreg_1": math.nan}, {"vreg_1": 1.25}, {"vreg_1": 3.3}])
def test_regulated_vreg_missing_or_off_fails(monkeypatch, results):
    monkeypatch.setattr(sim, "run_deck", lambda folder, text: results)
    with pytest.raises(sim.SimulationError):
        pump.regulated_vreg(Corner())


def test_gmpump_deck_prints_after_its_last_analysis_from_each_plot():
    lines = pump_decks.gmpump_deck(Corner(), 2.517, 0.524).splitlines()
    analyses = [k for k, line in enumerate(lines) if line.startswith("dc ")]
    prints = [k for k, line in enumerate(lines) if line.startswith("print ")]
    assert len(analyses) == 12 and len(prints) == 2 * 10 + 2
    assert min(prints) > max(analyses)
    recorded = [lines[k + 1].split()[1] for k in analyses]
    assert len(set(recorded)) == 12 and all(lines[k + 1].endswith(" = $curplot") for k in analyses)
    current = None
    for line in lines[max(analyses):]:
        if line.startswith("setplot $"):
            current = line.split("$")[1]
            assert current in recorded
        elif line.startswith("print "):
            name = line.split()[1]
            expected = {"off_ip": "plot_off", "off_ii2": "plot_off2"}.get(name, "plot_" + name.split("_")[0])
            assert current == expected


def test_fllpump_and_pfd_decks_feed_fllpump_from_bgr():
    text = pump_decks.fllpump_deck(Corner())
    lines = text.splitlines()
    assert "XBGR vddh 0 vdd vbg ib0 ib1 ib2 ib3 ib4 ib ib6 ib7 bgr" in lines
    assert "X1 vreg vdd 0 up dn en vi ib fllpump" in lines
    assert not [line for line in lines if line.startswith("I")]
    control = text[text.index(".control"):]
    assert control.index("print fl_zero") > control.rindex("dc vvi")
    for lag, enable in ((200e-12, 1.2), (20e-12, "pwl(0 0 8.5e-09 0 8.55e-09 1.2)")):
        lines = pump_decks.pfd_deck(Corner(), lag, enable).splitlines()
        assert "XBGR vddh 0 vdd vbg ib0 ib1 ib2 ib3 ib4 ib ib6 ib7 bgr" in lines
        assert "X2 vreg vdd 0 up dn en vi ib fllpump" in lines
        assert not [line for line in lines if line.startswith("I")]
