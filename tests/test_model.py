import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import detector  # noqa: E402
import fits  # noqa: E402
import linear_loop  # noqa: E402
import model  # noqa: E402
import sim  # noqa: E402
import top  # noqa: E402

DESIGN = os.path.join(ROOT, "tests", "cases", "plant_design.params")


# FILTER
def filter_results(c_i=100e-12, c_2=5e-12, r_z=13e3, v_b=1.25, r_pre=2e3, frequency=1e5):
    omega = 2 * math.pi * frequency
    off = 2e-9
    return {"lpf_yc_re": 1 / r_z, "lpf_yc_im": omega * c_i, "lpf_yi_re": 1 / r_z, "lpf_yi_im": omega * c_2,
            "lpf_vb": v_b, "lpf_ioff": off, "lpf_ion": off + (1.35 - v_b) / r_pre}


def test_lpf_values_known_network():
    values = fits.lpf_values(filter_results())
    assert values["lpf_c_i"] == pytest.approx(100e-12, rel=1e-9)
    assert values["lpf_c_2"] == pytest.approx(5e-12, rel=1e-9)
    assert values["lpf_r_z"] == pytest.approx(13e3, rel=1e-9)
    assert values["lpf_v_b"] == pytest.approx(1.25)
    assert values["lpf_r_pre"] == pytest.approx(2e3, rel=1e-6)


def test_lpf_values_capacitors_not_swapped():
    values = fits.lpf_values(filter_results(c_i=80e-12, c_2=4e-12))
    assert values["lpf_c_i"] == pytest.approx(80e-12, rel=1e-9)
    assert values["lpf_c_2"] == pytest.approx(4e-12, rel=1e-9)


def test_lpf_values_missing_input_fails():
    results = filter_results()
    del results["lpf_yi_im"]
    with pytest.raises(sim.SimulationError):
        fits.lpf_values(results)


def test_lpf_values_negative_capacitance_fails():
    results = filter_results()
    results["lpf_yc_im"] = -results["lpf_yc_im"]
    with pytest.raises(sim.SimulationError):
        fits.lpf_values(results)


def test_lpf_values_preset_current_of_wrong_sign_fails():
    results = filter_results()
    results["lpf_ion"] = results["lpf_ioff"] - 1e-6
    with pytest.raises(sim.SimulationError):
        fits.lpf_values(results)


def test_proportional_values_known_pole():
    values = fits.proportional_values({"lpf_r": 6460.0, "lpf_pole": 34e6})
    assert values["lpf_r_p"] == pytest.approx(6460.0)
    assert values["lpf_c_p"] == pytest.approx(1 / (2 * math.pi * 6460.0 * 34e6), rel=1e-9)


def test_proportional_values_garbled_input_fails():
    with pytest.raises(sim.SimulationError):
        fits.proportional_values({"lpf_r": 6460.0, "lpf_pole": float("nan")})


# PUMPS, VIMON, REGULATOR, REFDET
def gmpump_results(scale=1.0):
    results = {}
    for code in range(4):
        results["t%d_ip_g" % code] = scale * 100e-6 * (code + 1)
        results["t%d_ii_g" % code] = scale * 30e-6 * (code + 1)
    return results


def test_pump_values_each_trim_and_output():
    values = fits.pump_values(gmpump_results())
    assert values["pump_g_p_3"] == pytest.approx(400e-6)
    assert values["pump_g_i_0"] == pytest.approx(30e-6)
    assert values["pump_g_p_1"] == pytest.approx(200e-6)


def test_pump_values_wrong_sign_fails():
    with pytest.raises(sim.SimulationError):
        fits.pump_values(gmpump_results(scale=-1.0))


def test_pump_values_missing_trim_fails():
    results = gmpump_results()
    del results["t2_ii_g"]
    with pytest.raises(sim.SimulationError):
        fits.pump_values(results)


def test_fllpump_values_remove_the_zero_current():
    values = model.fllpump_values({"fl_zero": 1e-6, "fl_up": 46e-6, "fl_dn": 43e-6})
    assert values["fll_i_up"] == pytest.approx(45e-6)
    assert values["fll_i_dn"] == pytest.approx(44e-6)


def test_fllpump_values_wrong_sign_fails():
    with pytest.raises(sim.SimulationError):
        model.fllpump_values({"fl_zero": 0.0, "fl_up": -45e-6, "fl_dn": 45e-6})


def test_vimon_values_mean_of_ramps_in_both_orders():
    one = model.vimon_values({"lo_up": 0.59, "lo_down": 0.61, "hi_up": 1.91, "hi_down": 1.89})
    other = model.vimon_values({"lo_up": 0.61, "lo_down": 0.59, "hi_up": 1.89, "hi_down": 1.91})
    assert one == pytest.approx({"vimon_lo": 0.60, "vimon_hi": 1.90})
    assert other == pytest.approx(one)


def test_vimon_values_swapped_thresholds_fail():
    with pytest.raises(sim.SimulationError):
        model.vimon_values({"lo_up": 1.9, "lo_down": 1.9, "hi_up": 0.6, "hi_down": 0.6})


def test_ldo_values_known():
    values = model.ldo_values({"vreg_1": 2.497}, {"pg_rise": 2.1e-6})
    assert values == pytest.approx({"ldo_vreg": 2.497, "ldo_pg_delay": 2.1e-6})


def test_ldo_values_missing_start_fails():
    with pytest.raises(sim.SimulationError):
        model.ldo_values({"vreg_1": 2.497}, {})


def test_refdet_values_from_last_edge():
    values = model.refdet_values({"lost_before": 0.0, "lost_rise": 50e-9}, 26e-9, 1.2)
    assert values["refdet_delay"] == pytest.approx(24e-9)


def test_refdet_values_flag_already_high_fails():
    with pytest.raises(sim.SimulationError):
        model.refdet_values({"lost_before": 1.2, "lost_rise": 50e-9}, 26e-9, 1.2)


# LOCK DETECTOR
def test_comparator_offset_between_the_two_sets():
    pairs = [(0.01 * k, 0.01 * k > 0.075) for k in range(-19, 20)]
    assert fits.comparator_offset(pairs) == pytest.approx(0.075)


def test_comparator_offset_order_of_samples_does_not_matter():
    pairs = [(0.01 * k, 0.01 * k > 0.075) for k in range(-19, 20)]
    assert fits.comparator_offset(list(reversed(pairs))) == pytest.approx(0.075)


def test_comparator_offset_other_polarity_is_negative():
    pairs = [(0.01 * k, 0.01 * k < -0.075) for k in range(-19, 20)]
    assert fits.comparator_offset(pairs) == pytest.approx(-0.075)


def test_comparator_offset_never_toggling_fails():
    with pytest.raises(sim.SimulationError):
        fits.comparator_offset([(0.01 * k, False) for k in range(10)])


def test_comparator_offset_overlap_fails():
    with pytest.raises(sim.SimulationError):
        fits.comparator_offset([(0.0, True), (0.1, False), (0.2, True)])


# OSCILLATOR TABLES
def end_runs():
    runs = []
    for band in range(8):
        for vi, f in ((0.66, 6.7e9 - 0.1e9 * band), (1.84, 6.9e9 - 0.1e9 * band)):
            runs.append({"band": band, "vi": vi, "f_hz": f})
    return runs


def test_band_tables_merge_lock_points():
    values = model.band_tables(end_runs(), 3, [(1.30, 6.5e9), (1.20, 6.48e9)])
    assert values["osc_points_3"] == 4
    assert values["osc_points_2"] == 2
    assert [values["osc_vi_3_%d" % k] for k in range(4)] == [0.66, 1.20, 1.30, 1.84]
    assert values["osc_f_3_1"] == 6.48e9
    assert values["osc_f_7_0"] == pytest.approx(6.0e9)


def test_band_tables_missing_band_fails():
    runs = [run for run in end_runs() if run["band"] != 5]
    with pytest.raises(sim.SimulationError):
        model.band_tables(runs, 3, [])


def test_band_tables_repeated_vi_fails():
    with pytest.raises(sim.SimulationError):
        model.band_tables(end_runs(), 3, [(0.66, 6.5e9)])


# OSCILLATOR DECKS
def tank(band, vi, c_0=1.0e-12, c_bit=15e-15, coil=0.55e-9):
    """An LC tank whose bank adds c_bit per band and whose varactor falls with VI."""
    return 1 / (2 * math.pi * math.sqrt(coil * (c_0 + band * c_bit + 0.1e-12 * (1.9 - vi))))


def test_bank_ends_known_tank():
    edges = {band: [(vi, tank(band, vi)) for vi in (0.63, 1.87)] for band in (0, 7)}
    ends = model.bank_ends(edges)
    assert len(ends) == 16
    for run in ends:
        assert run["f_hz"] == pytest.approx(tank(run["band"], run["vi"]), rel=1e-12)


def test_bank_ends_order_of_points_does_not_matter():
    edges = {band: [(vi, tank(band, vi)) for vi in (1.87, 0.63)] for band in (7, 0)}
    ends = model.bank_ends(edges)
    assert [run["vi"] for run in ends[:2]] == [0.63, 1.87]
    assert ends[6]["f_hz"] == pytest.approx(tank(3, 0.63), rel=1e-12)


def test_bank_ends_edge_bands_swapped_fail():
    edges = {0: [(vi, tank(7, vi)) for vi in (0.63, 1.87)], 7: [(vi, tank(0, vi)) for vi in (0.63, 1.87)]}
    with pytest.raises(sim.SimulationError):
        model.bank_ends(edges)


def test_bank_ends_missing_band_or_point_fails():
    with pytest.raises(sim.SimulationError):
        model.bank_ends({0: [(0.63, tank(0, 0.63)), (1.87, tank(0, 1.87))]})
    with pytest.raises(sim.SimulationError):
        model.bank_ends({0: [(0.63, tank(0, 0.63))], 7: [(0.63, tank(7, 0.63)), (1.87, tank(7, 1.87))]})


def test_bank_ends_different_vi_fails():
    edges = {0: [(vi, tank(0, vi)) for vi in (0.63, 1.87)], 7: [(vi, tank(7, vi)) for vi in (0.66, 1.87)]}
    with pytest.raises(sim.SimulationError):
        model.bank_ends(edges)


def plane(vi, vp, k_i=150e6, k_p=40e6):
    return 6.4e9 + k_i * (vi - 1.3) + k_p * (vp - 1.25)


def test_lock_crossing_known_line():
    vi, k_i = model.lock_crossing([(1.36, plane(1.36, 1.25)), (1.26, plane(1.26, 1.25))])
    assert k_i == pytest.approx(150e6, rel=1e-9)
    assert vi == pytest.approx(1.3, abs=1e-9)


def test_lock_crossing_takes_the_bracketing_pair():
    bent = lambda vi, shift=0.0: plane(vi, 1.25) + (0 if vi <= 1.3 else 50e6 * (vi - 1.3)) + shift
    vi, k_i = model.lock_crossing([(1.35, bent(1.35)), (1.20, bent(1.20)), (1.30, bent(1.30))])
    assert k_i == pytest.approx(150e6, rel=1e-9)
    assert vi == pytest.approx(1.3, abs=1e-9)
    vi, k_i = model.lock_crossing([(vi, bent(vi, -5e6)) for vi in (1.20, 1.30, 1.35)])
    assert k_i == pytest.approx(200e6, rel=1e-9)
    assert vi == pytest.approx(1.325, abs=1e-9)


def test_lock_crossing_extends_the_nearer_end():
    vi, _ = model.lock_crossing([(1.20, plane(1.20, 1.25)), (1.25, plane(1.25, 1.25))])
    assert vi == pytest.approx(1.3, abs=1e-9)


def test_lock_crossing_wrong_sign_or_repeated_vi_fails():
    with pytest.raises(sim.SimulationError):
        model.lock_crossing([(1.26, plane(1.26, 1.25, k_i=-150e6)), (1.36, plane(1.36, 1.25, k_i=-150e6))])
    with pytest.raises(sim.SimulationError):
        model.lock_crossing([(1.26, 6.39e9), (1.26, 6.41e9)])
    with pytest.raises(sim.SimulationError):
        model.lock_crossing([(1.26, 6.39e9)])


def test_lock_crossing_outside_the_window_fails():
    with pytest.raises(sim.SimulationError):
        model.lock_crossing([(1.80, 6.300e9), (1.85, 6.301e9)])


def test_lock_k_p_known_plane():
    low = (1.26, plane(1.26, 1.25), plane(1.26, 1.35))
    high = (1.36, plane(1.36, 1.25), plane(1.36, 1.15))
    assert model.lock_k_p(low, high) == pytest.approx(40e6, rel=1e-9)


def test_lock_k_p_is_the_mean_of_both_sides():
    low = (1.26, plane(1.26, 1.25), plane(1.26, 1.35, k_p=50e6))
    high = (1.36, plane(1.36, 1.25), plane(1.36, 1.15, k_p=30e6))
    assert model.lock_k_p(low, high) == pytest.approx(40e6, rel=1e-9)


def test_lock_k_p_decks_swapped_fail():
    low = (1.26, plane(1.26, 1.25), plane(1.26, 1.35))
    high = (1.36, plane(1.36, 1.25), plane(1.36, 1.15))
    with pytest.raises(sim.SimulationError):
        model.lock_k_p(high, low)


def test_lock_k_p_of_wrong_sign_fails():
    low = (1.26, plane(1.26, 1.25), plane(1.26, 1.35, k_p=-40e6))
    high = (1.36, plane(1.36, 1.25), plane(1.36, 1.15, k_p=-40e6))
    with pytest.raises(sim.SimulationError):
        model.lock_k_p(low, high)


def write_tank(folder, frequencies, amplitude=lambda t: 0.5, step=3e-12, phase=0.0):
    """tank.txt with v(tp) - v(tn) at each window's frequency, switched at the middle of each gap."""
    schedule = model.EDGE_SCHEDULE
    starts = model.window_starts(len(frequencies), schedule)
    edges = [(a + schedule.window + b) / 2 * 1e-9 for a, b in zip(starts, starts[1:])]
    stop = (starts[-1] + schedule.window + 0.05) * 1e-9
    t = 0.0
    with open(os.path.join(folder, "tank.txt"), "w") as handle:
        while t < stop:
            k = sum(1 for edge in edges if t >= edge)
            handle.write(" ".join("%.9e %.9e" % (t, v) for v in
                                  (amplitude(t) * math.sin(phase), 0, 0, 0)) + "\n")
            phase += 2 * math.pi * frequencies[k] * step
            t += step


def test_short_frequencies_each_window(tmp_path):
    write_tank(str(tmp_path), [6.35e9, 6.45e9])
    found = model.short_frequencies(str(tmp_path), 2, model.EDGE_SCHEDULE)
    assert found[0] == pytest.approx(6.35e9, rel=1e-4)
    assert found[1] == pytest.approx(6.45e9, rel=1e-4)


def test_short_frequencies_lowest_band_at_any_phase(tmp_path):
    for phase in [0.5 * k for k in range(13)]:
        write_tank(str(tmp_path), [5.9e9], phase=phase)
        assert model.short_frequencies(str(tmp_path), 1, model.EDGE_SCHEDULE)[0] == pytest.approx(5.9e9, rel=1e-4)


def test_short_frequencies_dying_tank_fails(tmp_path):
    write_tank(str(tmp_path), [6.4e9], amplitude=lambda t: 0.5 * math.exp(-t / 1e-9))
    with pytest.raises(sim.SimulationError):
        model.short_frequencies(str(tmp_path), 1, model.EDGE_SCHEDULE)


def test_short_frequencies_missing_file_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        model.short_frequencies(str(tmp_path), 1, model.EDGE_SCHEDULE)


def test_short_frequencies_deck_stopped_early_fails(tmp_path):
    write_tank(str(tmp_path), [6.4e9])
    with pytest.raises(sim.SimulationError):
        model.short_frequencies(str(tmp_path), 2, model.EDGE_SCHEDULE)


def test_steps_hold_each_level_over_its_window():
    schedule = model.LOCK_SCHEDULE
    starts = model.window_starts(2, schedule)
    text = model.steps([0.63, 1.87], schedule)
    edge = starts[0] + schedule.window
    assert text == "PWL(0 0.63 %gn 0.63 %gn 1.87)" % (edge, edge + model.STEP_NS)
    assert starts[1] > edge + model.STEP_NS


class FakeCorner:
    name = "typ"
    vdd = 1.2
    vddh = 3.3
    header = "header.spice"
    netlist = "cells.spice"


def test_short_deck_schedule_kick_and_supply():
    schedule = model.LOCK_SCHEDULE
    text = model.short_deck(FakeCorner(), 3, [(1.3, 1.25), (1.3, 1.35)], "klu", schedule, vreg=2.6)
    lines = text.splitlines()
    stop = model.window_starts(2, schedule)[-1] + schedule.window + top.RUN_ON_NS
    assert ".tran 3p %gn 0 3p" % stop in lines
    assert "IKICK tp tn pulse(0 0.006 0 10p 10p 50p 1)" in lines
    assert "VSUP_VCO vsup 0 2.6" in lines and "VSUP_LOAD vsupl 0 2.6" in lines
    assert not [line for line in lines if line.startswith("VREF")]
    assert "VVP vp 0 " + model.steps([1.25, 1.35], schedule) in lines
    assert "VVI vi 0 " + model.steps([1.3, 1.3], schedule) in lines


def test_pfd_deck_stops_after_the_second_edge():
    lines = model.pfd_deck(FakeCorner()).splitlines()
    assert ".tran 2p 8n" in lines
    assert not [line for line in lines if line.startswith(".tran") and line != ".tran 2p 8n"]


def test_pfd_values_read_the_second_edges_pulse_after_a_late_first_one(tmp_path):
    times = [k * 1e-11 for k in range(801)]
    high = lambda t: (2.2e-9 <= t < 2.4e-9) or (6.75e-9 <= t < 6.9e-9)
    with open(tmp_path / "pfd.txt", "w") as handle:
        for t in times:
            handle.write("%g 0 %g %g\n" % (t, t, 1.14 if high(t) else 0.0))
    assert model.pfd_values(str(tmp_path), 1.14)["pfd_t_reset"] == pytest.approx(0.15e-9, abs=0.02e-9)


def test_replace_line_missing_or_repeated_fails():
    assert fits.replace_line("a 1\nb 2", "b ", "b 3") == "a 1\nb 3"
    with pytest.raises(sim.SimulationError):
        fits.replace_line("a 1\nb 2", "c ", "c 3")
    with pytest.raises(sim.SimulationError):
        fits.replace_line("a 1\na 2", "a ", "a 3")


# PARAMETER FILE AND SCENARIO LOGS
def test_params_round_trip(tmp_path):
    path = str(tmp_path / "plant.params")
    fits.write_params(path, {"lpf_c_i": 1.0e-10, "osc_k_p": 2.5e7})
    assert model.read_params(path) == {"lpf_c_i": 1.0e-10, "osc_k_p": 2.5e7}


def test_params_garbled_line_fails(tmp_path):
    path = tmp_path / "plant.params"
    path.write_text("lpf_c_i 1e-10\nosc_k_p\n")
    with pytest.raises(sim.SimulationError):
        model.read_params(str(path))


def test_params_repeated_name_fails(tmp_path):
    path = tmp_path / "plant.params"
    path.write_text("lpf_c_i 1e-10\nlpf_c_i 2e-10\n")
    with pytest.raises(sim.SimulationError):
        model.read_params(str(path))


def test_scenario_figures_read_counts():
    figures = model.scenario_figures("FAIL at 1.0 ns: x\nlock_time_us = 12.5\nfailures = 2\n")
    assert figures == {"lock_time_us": 12.5, "failures": 2.0}


def test_scenario_figures_without_count_fail():
    with pytest.raises(sim.SimulationError):
        model.scenario_figures("lock_time_us = 12.5\n")


# LOCK TIME OVER BAND PLACEMENTS
def grid_params(steps=(100e6,) * 7, band=3, vi=1.25):
    """Straight bands from 0.63 to 1.87 V, each 150 MHz wide, band 0 highest, the given steps between them."""
    params = {"osc_band_lock": band, "osc_vi_lock": vi}
    top = 6.4e9 + sum(steps[:band])
    for b in range(8):
        centre = top - sum(steps[:b])
        params.update({"osc_points_%d" % b: 2, "osc_vi_%d_0" % b: 0.63, "osc_vi_%d_1" % b: 1.87,
                       "osc_f_%d_0" % b: centre - 75e6, "osc_f_%d_1" % b: centre + 75e6})
    return params


def test_band_step_of_an_even_grid():
    assert model.band_step(grid_params()) == pytest.approx(100e6, rel=1e-9)


def test_band_step_averages_unequal_neighbours():
    steps = (100e6, 100e6, 90e6, 130e6, 100e6, 100e6, 100e6)
    assert model.band_step(grid_params(steps)) == pytest.approx(110e6, rel=1e-9)


def test_band_step_at_the_grid_end_takes_one_neighbour():
    steps = (80e6,) + (100e6,) * 6
    assert model.band_step(grid_params(steps, band=0)) == pytest.approx(80e6, rel=1e-9)


def test_band_step_missing_lock_vi_fails():
    params = grid_params()
    del params["osc_vi_lock"]
    with pytest.raises(sim.SimulationError):
        model.band_step(params)


def test_placements_move_the_bands_against_the_placement():
    runs = model.placements(100e6)
    assert len(runs) == 24 and len(set((skew, placement) for skew, placement, _ in runs)) == 24
    assert (0.0, 0.0, 0.0) in runs
    shifts = {(skew, placement): shift for skew, placement, shift in runs}
    assert shifts[(0.0, 0.2)] == pytest.approx(-20e6)
    assert shifts[(2.0, -0.5)] == pytest.approx(50e6)
    for skew in (0.0, 1.0):
        assert {p for k, p, _ in runs if k == skew} == {-0.5, -0.4, -0.2, 0.0, 0.2, 0.4, 0.5}
    # skew 2 at every tenth over one band step
    assert sorted(round(10 * p) for k, p, _ in runs if k == 2.0) == list(range(-5, 5))


def placed_log(shift=-20e6, skew=2.0, lock="lock_time_us = 19.9252\n", failures=0, centre=1,
               off="lock_off_mhz = 0.0412\n"):
    return model.scenario_figures("band_shift_hz = %.6e\nband_skew = %.6f\ncentre_steps = %d\n%s"
                                  "placed_freq_err_ppm = 0.000\n%sfailures = %d\n" % (shift, skew, centre, lock, off,
                                                                                          failures))


def test_placement_result_reads_a_locked_run():
    assert model.placement_result(placed_log(), 2.0, -20e6) == (pytest.approx(19.9252), 1, pytest.approx(0.0412))


def test_placement_result_with_a_failed_check_has_no_lock_time():
    assert model.placement_result(placed_log(failures=1), 2.0, -20e6)[:2] == (None, 1)
    assert model.placement_result(placed_log(lock="", off=""), 2.0, -20e6) == (None, 1, None)


def test_placement_result_locked_without_its_offset_fails():
    with pytest.raises(sim.SimulationError):
        model.placement_result(placed_log(off=""), 2.0, -20e6)


def test_placement_result_run_at_another_placement_fails():
    with pytest.raises(sim.SimulationError):
        model.placement_result(placed_log(shift=20e6), 2.0, -20e6)
    with pytest.raises(sim.SimulationError):
        model.placement_result(placed_log(skew=1.0), 2.0, -20e6)


def test_placement_result_without_its_echo_fails():
    figures = placed_log()
    del figures["centre_steps"]
    with pytest.raises(sim.SimulationError):
        model.placement_result(figures, 2.0, -20e6)


def test_lock_figures_take_the_longest_in_either_order():
    rows = [(0.0, 0.0, 13.9, 0, 0.05), (2.0, -0.2, 19.9, 1, 0.02), (1.0, 0.4, 15.0, 0, 4.8)]
    for ordered in (rows, rows[::-1]):
        figures = model.lock_figures(ordered)
        assert figures["lock_time_us"] == pytest.approx(19.9)
        assert (figures["lock_worst_skew"], figures["lock_worst_placement"]) == (2.0, -0.2)
        assert figures["lock_time_design_us"] == pytest.approx(13.9)
        assert figures["lock_centre_placements"] == 1
        assert figures["lock_placements_failed"] == 0
        assert figures["lock_off_mhz"] == pytest.approx(4.8)


def test_lock_figures_a_placement_that_does_not_lock_leaves_out_the_lock_time():
    rows = [(0.0, 0.0, 13.9, 0, 0.05), (0.0, 0.5, None, 2, None), (2.0, -0.2, 19.9, 1, 0.02)]
    figures = model.lock_figures(rows)
    assert "lock_time_us" not in figures
    assert (figures["lock_worst_skew"], figures["lock_worst_placement"]) == (0.0, 0.5)
    assert figures["lock_placements_failed"] == 1
    assert figures["lock_time_design_us"] == pytest.approx(13.9)


def test_lock_figures_without_the_design_placement_fail():
    with pytest.raises(sim.SimulationError):
        model.lock_figures([(2.0, -0.2, 19.9, 1, 0.02)])
    with pytest.raises(sim.SimulationError):
        model.lock_figures([])


def placed_band(tmp_path, shift, skew):
    """Band 3 of the design plant after place(shift, skew), as {VI: f}."""
    image = str(tmp_path / "vco.vvp")
    sources = [os.path.join(ROOT, "model", "sv", name) for name in ("model_params.sv", "model_vco.sv")]
    subprocess.check_call(["iverilog", "-g2012", "-o", image] + sources
                          + [os.path.join(ROOT, "tests", "cases", "vco_placement_tb.sv")])
    run = subprocess.run(["vvp", "-n", image, "+params=" + DESIGN, "+shift=%g" % shift, "+skew=%g" % skew],
                         capture_output=True, text=True, cwd=str(tmp_path))
    rows = [line.split() for line in run.stdout.splitlines() if line.startswith("f ")]
    return run, {round(float(v), 4): float(f) for _, v, f in rows}


DESIGN_BAND_3 = ((0.63, 6.29043e9), (1.87, 6.48635e9))


def test_placed_band_straight_and_shifted(tmp_path):
    (v0, f0), (v1, f1) = DESIGN_BAND_3
    _, band = placed_band(tmp_path, 25e6, 0.0)
    assert band[0.5] == pytest.approx(f0 + 25e6, abs=1.0)
    assert band[1.25] == pytest.approx(f0 + (f1 - f0) * (1.25 - v0) / (v1 - v0) + 25e6, abs=1.0)
    assert band[2.0] == pytest.approx(f1 + 25e6, abs=1.0)


def test_placed_band_bent_keeps_its_ends_and_bends_by_skew(tmp_path):
    (v0, f0), (v1, f1) = DESIGN_BAND_3
    x = (1.25 - v0) / (v1 - v0)
    for skew in (1.0, 2.0):
        _, band = placed_band(tmp_path, -10e6, skew)
        g = x ** skew - math.sin(2 * math.pi * x ** skew) / (2 * math.pi)
        assert band[1.25] == pytest.approx(f0 + (f1 - f0) * g - 10e6, abs=1.0)
        assert band[0.5] == pytest.approx(f0 - 10e6, abs=1.0)
        assert band[2.0] == pytest.approx(f1 - 10e6, abs=1.0)
    # at mid-window skew 2 sits some 0.09 of the span above the band's bottom, skew 1 half way
    assert (band[1.25] + 10e6 - f0) / (f1 - f0) == pytest.approx(0.0909, abs=0.002)


def test_placed_band_negative_skew_stops(tmp_path):
    run, band = placed_band(tmp_path, 0.0, -1.0)
    assert run.returncode != 0 or not band
    assert "skew" in run.stdout + run.stderr


def placed_run(tmp_path, plusargs):
    params = tmp_path / "plant.params"
    with open(DESIGN) as handle:
        params.write_text(handle.read())
    image = str(tmp_path / "scenarios.vvp")
    sources = [os.path.join(ROOT, path) for path in model.logic_sources(os.path.join(ROOT, "rtl", "logic.mk"))]
    sources += [os.path.join(ROOT, "model", "sv", name) for name in model.MODELS]
    subprocess.check_call(["iverilog", "-g2012", "-I", os.path.join(ROOT, "tb"), "-o", image] + sources)
    return subprocess.run(["vvp", "-n", image, "+params=" + str(params), "+trim=1", "+trim_field=0",
                           "+scenario=placement"] + plusargs, capture_output=True, text=True, cwd=str(tmp_path))


def test_placed_cold_start_needs_its_placement(tmp_path):
    for given in (["+band_shift_hz=0"], ["+band_skew=0"]):
        run = placed_run(tmp_path, given)
        assert "no +band_" in run.stdout + run.stderr
        assert "failures = " not in run.stdout


def test_placed_cold_start_at_design_values_locks(tmp_path):
    run = placed_run(tmp_path, ["+band_shift_hz=-2e7", "+band_skew=1"])
    lock_us, centre, off_mhz = model.placement_result(model.scenario_figures(run.stdout), 1.0, -20e6)
    assert 5.0 < lock_us < 25.0
    assert centre == 0
    assert 0.0 <= off_mhz < 10.0


def test_logic_sources_follow_continuation_lines(tmp_path):
    makefile = tmp_path / "logic.mk"
    makefile.write_text("# logic\nLOGIC_RTL = rtl/a.sv rtl/b.sv \\\n            rtl/c.sv\nOTHER = x\n")
    assert model.logic_sources(str(makefile)) == ["rtl/a.sv", "rtl/b.sv", "rtl/c.sv"]


def test_logic_sources_missing_list_fails(tmp_path):
    makefile = tmp_path / "logic.mk"
    makefile.write_text("OTHER = x\n")
    with pytest.raises(sim.SimulationError):
        model.logic_sources(str(makefile))


# LINEAR LOOP
def proportional_loop(crossover=1e6, zero=100.0):
    """A loop whose proportional path alone crosses at `crossover`, with the integral zero far below."""
    a_s, r_p, c = 0.2, 5000.0, 100e-12
    g_k = crossover / (a_s * r_p)
    symbols = {"A_s": a_s, "G_P": 1e-4, "K_P": g_k / 1e-4, "R_P": r_p, "C_P": 1e-18, "C_I": c, "C2": 1e-18,
               "K_I": 1e8, "m": 0.0, "tau_P": 0.0, "tau_I": 0.0}
    symbols["G_I"] = zero * 2 * math.pi * g_k * r_p * c / symbols["K_I"]
    return symbols


def test_loop_first_order_bandwidth_is_the_crossover():
    figures = linear_loop.figures(proportional_loop(1e6))
    assert figures["fc_hz"] == pytest.approx(1e6, rel=0.01)
    assert figures["bw_hz"] == pytest.approx(1e6, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(90 - 0.9, abs=0.3)
    assert figures["fz_hz"] == pytest.approx(100.0, rel=1e-6)


def test_loop_bandwidth_follows_the_gain():
    assert linear_loop.figures(proportional_loop(2e6))["bw_hz"] == pytest.approx(2e6, rel=0.05)


def test_loop_hold_costs_phase():
    # Half the reference period of delay: 180 f_c T degrees at the crossover.
    figures = linear_loop.figures(proportional_loop(5e6), f_ref=50e6)
    assert figures["pm_deg"] == pytest.approx(90 - 180 * 5e6 / 50e6, abs=0.5)


def test_expm_of_a_rotation_and_a_decay():
    rotation = linear_loop.expm([[0.0, 2.0], [-2.0, 0.0]])
    assert np.allclose(rotation, [[math.cos(2), math.sin(2)], [-math.sin(2), math.cos(2)]], rtol=0, atol=1e-12)
    # A stiff pole next to an integrator, as VP's pole and the tank's phase.
    decay = linear_loop.expm([[-40.0, 0.0], [3.0, 0.0]])
    assert np.allclose(decay, [[math.exp(-40), 0.0], [3 * (1 - math.exp(-40)) / 40, 1.0]], rtol=0, atol=1e-12)


def test_sampled_loop_matches_the_continuous_form_without_memory_or_settling():
    sampled = linear_loop.figures(proportional_loop(3e6, 3e5))
    symbols = proportional_loop(3e6, 3e5)
    frequencies = np.logspace(4, math.log10(linear_loop.F_REF / 2), 4000)
    continuous = np.abs(linear_loop.open_loop(frequencies, symbols))
    assert sampled["fc_hz"] == pytest.approx(linear_loop.crossing(frequencies, continuous, 1.0), rel=0.01)


def test_sampled_proportional_loop_decays_by_its_factor():
    """A proportional path alone, in the sampled form: e(n+1) = (1 - g) e(n) with g = 2 pi T A_s G_P R_P K_P."""
    symbols = proportional_loop(4e6)
    symbols["G_I"] = 1e-12
    rows = linear_loop.trajectory(symbols, {"error_deg": 1.0, "ferr_hz": 0.0, "vp_v": 1.25, "vi_v": 1.3,
                                            "v_b": 1.25}, 8)
    g = 2 * math.pi * 4e6 / linear_loop.F_REF
    for before, after in zip(rows[2:], rows[3:]):
        assert after["error_deg"] / before["error_deg"] == pytest.approx(1 - g, rel=2e-3)


@pytest.mark.parametrize("memory", [-0.3, 0.25])
def test_sampled_loop_carries_the_memory_share(memory):
    """With v(n) = (1 - m) A_s e(n) + m v(n-1) the error falls by the larger root of
    z^2 - (1 + m - g (1 - m)) z + m."""
    symbols = dict(proportional_loop(10e6), m=memory, G_I=1e-12)
    rows = linear_loop.trajectory(symbols, {"error_deg": 0.5, "ferr_hz": 0.0, "vp_v": 1.25, "vi_v": 1.3,
                                            "v_b": 1.25}, 30)
    g = 2 * math.pi * 10e6 / linear_loop.F_REF
    b = 1 + memory - g * (1 - memory)
    root = (b + math.sqrt(b * b - 4 * memory)) / 2
    assert rows[-1]["error_deg"] / rows[-2]["error_deg"] == pytest.approx(root, rel=1e-3)
    assert abs(root - (1 - g)) > 0.02


def test_sampled_loop_pump_settling_against_its_recursion():
    """A P path whose current lags its held sample by tau over each hold, against the recursion written out: the
    phase gains 2 pi K_P R_P times the current's integral over the hold."""
    tau = 3e-9
    symbols = dict(proportional_loop(4e6), tau_P=tau, G_I=1e-12)
    period = 1 / linear_loop.F_REF
    rows = linear_loop.trajectory(symbols, {"error_deg": 0.5, "ferr_hz": 0.0, "vp_v": 1.25, "vi_v": 1.3,
                                            "v_b": 1.25}, 12)
    error, current = math.radians(0.5), 0.0
    scale = 2 * math.pi * symbols["K_P"] * symbols["R_P"]
    for row in rows:
        assert row["error_deg"] == pytest.approx(math.degrees(error), rel=1e-5)
        target = -symbols["G_P"] * symbols["A_s"] * math.sin(error)
        charge = target * period + (current - target) * tau * (1 - math.exp(-period / tau))
        current = target + (current - target) * math.exp(-period / tau)
        error += scale * charge


def test_pump_settling_costs_phase_at_the_crossover():
    """A lag tau in the P path costs 360 f_c tau degrees at the crossover."""
    plain = linear_loop.figures(proportional_loop(2e6))
    slow = linear_loop.figures(dict(proportional_loop(2e6), tau_P=10e-9))
    assert plain["pm_deg"] - slow["pm_deg"] == pytest.approx(360 * 2e6 * 10e-9, abs=0.4)


def test_memory_sign_moves_margin_and_bandwidth_in_both_orders():
    base = proportional_loop(4e6, 5e5)
    positive = linear_loop.figures(dict(base, m=0.2))
    negative = linear_loop.figures(dict(base, m=-0.2))
    plain = linear_loop.figures(base)
    assert positive["pm_deg"] < plain["pm_deg"] < negative["pm_deg"]
    assert positive["bw_hz"] > plain["bw_hz"] > negative["bw_hz"]


@pytest.mark.parametrize("name, value", [("m", 1.0), ("m", float("nan")), ("tau_P", -1e-9), ("C2", 0.0)])
def test_loop_symbol_out_of_range_fails(name, value):
    with pytest.raises(linear_loop.LoopError):
        linear_loop.figures(dict(proportional_loop(), **{name: value}))


def test_loop_symbol_missing_fails():
    symbols = proportional_loop()
    del symbols["tau_I"]
    with pytest.raises(linear_loop.LoopError):
        linear_loop.figures(symbols)


def test_trajectory_preset_garbled_fails():
    with pytest.raises(linear_loop.LoopError):
        linear_loop.trajectory(proportional_loop(), {"error_deg": 1.0, "ferr_hz": 0.0, "vp_v": 1.25, "vi_v": 1.3}, 4)


def test_loop_gains_missing_parameter_fails():
    params = model.read_params(DESIGN)
    del params["osc_k_i"]
    with pytest.raises(linear_loop.LoopError):
        linear_loop.gains(params)


def test_loop_gains_paths_of_opposite_sign_fail():
    params = model.read_params(DESIGN)
    params["osc_k_i"] = -params["osc_k_i"]
    with pytest.raises(linear_loop.LoopError):
        linear_loop.gains(params)


# PLANT FILE READER
def plant_run(tmp_path, params_text):
    params = tmp_path / "plant.params"
    params.write_text(params_text)
    image = str(tmp_path / "scenarios.vvp")
    sources = [os.path.join(ROOT, path) for path in model.logic_sources(os.path.join(ROOT, "rtl", "logic.mk"))]
    sources += [os.path.join(ROOT, "model", "sv", name) for name in model.MODELS]
    subprocess.check_call(["iverilog", "-g2012", "-I", os.path.join(ROOT, "tb"), "-o", image] + sources)
    return subprocess.run(["vvp", "-n", image, "+params=" + str(params), "+trim=%d" % linear_loop.TRIM,
                           "+trim_field=%d" % linear_loop.field_for(linear_loop.TRIM), "+scenario=step"],
                          capture_output=True,
                          text=True, cwd=str(tmp_path))


def test_plant_stops_on_missing_parameter(tmp_path):
    with open(DESIGN) as handle:
        text = "".join(line for line in handle if not line.startswith("lpf_r_z "))
    run = plant_run(tmp_path, text)
    assert run.returncode != 0
    assert "has no lpf_r_z" in run.stdout + run.stderr


def test_plant_stops_on_negative_capacitance(tmp_path):
    with open(DESIGN) as handle:
        text = handle.read().replace("lpf_c_i 1e-10", "lpf_c_i -1e-10")
    run = plant_run(tmp_path, text)
    assert run.returncode != 0
    assert "lpf_c_i" in run.stdout + run.stderr


# SUPPLY-INDUCED JITTER ESTIMATE
def test_ripple_values_from_psrr():
    ripple = model.ripple_values({"g1m": -20.0, "g10m": -40.0, "g50m": 0.0})
    assert ripple[1e6] == pytest.approx(0.0025)
    assert ripple[10e6] == pytest.approx(0.00025)
    assert ripple[50e6] == pytest.approx(0.025)


def test_ripple_values_gain_above_unity_fails():
    with pytest.raises(sim.SimulationError):
        model.ripple_values({"g1m": 3.0, "g10m": -40.0, "g50m": -20.0})


def test_ripple_values_missing_tone_fails():
    with pytest.raises(sim.SimulationError):
        model.ripple_values({"g1m": -20.0, "g10m": -40.0})


def test_supply_jitter_open_loop_known_answer():
    # far above the loop's bandwidth |1 - H| is one: 2 (K V / f) / (2 pi f_vco)
    symbols = proportional_loop(1e3, zero=1.0)
    jitter = linear_loop.supply_jitter_pp(50e6, 0.01, 20e6, symbols)
    assert jitter == pytest.approx(2 * (20e6 * 0.01 / 50e6) / (2 * math.pi * 6.4e9), rel=1e-3)


def test_supply_jitter_loop_removes_slow_ripple():
    symbols = proportional_loop(5e6)
    slow = linear_loop.supply_jitter_pp(0.5e6, 0.01, 20e6, symbols)
    assert slow < 0.15 * 2 * (20e6 * 0.01 / 0.5e6) / (2 * math.pi * 6.4e9)


def test_supply_pushing_follows_the_filter():
    params = {"lpf_r_p": 6000.0, "lpf_c_p": 1e-15, "lpf_v_b": 1.25, "osc_vreg0": 2.5, "osc_k_vreg": -160e6,
              "osc_k_i": 150e6, "osc_k_p": 40e6}
    # VP follows half of VREG below its pole: -160 + 150 + 20 MHz/V
    assert linear_loop.supply_pushing(1e6, params) == pytest.approx(10e6, rel=1e-3)


def test_zero_slope_known_sine():
    assert fits.zero_slope([0.12, 0.16, 0.0], "test") == pytest.approx(0.2, rel=1e-12)
    assert fits.zero_slope([0.12, -0.16, 0.1], "test") == pytest.approx(math.sqrt(0.2 ** 2 - 0.1 ** 2), rel=1e-12)


def test_zero_slope_not_sampling_or_offset_beyond_amplitude_fails():
    with pytest.raises(sim.SimulationError):
        fits.zero_slope([0.005, 0.01, 0.0], "test")
    with pytest.raises(sim.SimulationError):
        fits.zero_slope([0.12, 0.16, -0.25], "test")


def test_bank_fit_known_held_sine():
    step, offset = 0.05e-9, 8.333e6
    times = [k * step for k in range(2000)]
    clock = lambda t, shift: 1.2 if ((t - shift) % 10e-9) < 5e-9 else 0.0
    waves = {"cks0": [clock(t, 1.5e-9) for t in times], "cks1": [clock(t, 6.5e-9) for t in times],
             "vap": [0.2 * math.sin(2 * math.pi * offset * t) + 0.03 for t in times],
             "vbp": [0.2 * math.sin(2 * math.pi * offset * t) + 0.01 for t in times]}
    waves["van"] = waves["vbn"] = [0.0] * len(times)
    a, b, c = fits.bank_fit(times, waves, 1.2, 10e-9, offset, fits.SSPD_BANKS)
    assert math.hypot(a, b) == pytest.approx(0.2, rel=1e-3)
    assert c == pytest.approx(0.02, abs=1e-4)


def hysteretic_scan(rising=0.09, falling=0.05, amplitude=0.2, offset=2e6, count=120, period=5e-9):
    """(edge, sample, CMP) over a sine scan, CMP from a comparator that trips at rising and releases at falling."""
    triples, high = [], False
    for k in range(count):
        edge = 20e-9 + k * period
        sample = amplitude * math.sin(2 * math.pi * offset * edge)
        high = sample > (falling if high else rising)
        triples.append((edge, sample, high))
    return triples


def test_select_rising_reads_the_rising_threshold():
    pairs = fits.select_rising(hysteretic_scan(), 0.2, 0.0, 2e6)
    assert fits.comparator_offset(pairs) == pytest.approx(0.09, abs=0.01)


def test_select_rising_follows_the_fit_not_the_order():
    scan = hysteretic_scan()
    pairs = fits.select_rising(list(reversed(scan)), 0.2, 0.0, 2e6)
    assert fits.comparator_offset(pairs) == pytest.approx(0.09, abs=0.01)


def test_select_rising_with_the_slope_of_the_other_sign():
    scan = [(edge, -sample, high) for edge, sample, high in hysteretic_scan()]
    scan = [(edge, sample, sample > 0.07) for edge, sample, _ in scan]
    assert fits.comparator_offset(fits.select_rising(scan, -0.2, 0.0, 2e6)) == pytest.approx(0.07, abs=0.01)


def test_select_rising_of_all_pairs_overlaps_and_fails():
    with pytest.raises(sim.SimulationError):
        fits.comparator_offset([(sample, high) for _, sample, high in hysteretic_scan()])


def test_select_rising_never_rising_fails():
    scan = [(edge, sample, False) for edge, sample, _ in hysteretic_scan()]
    with pytest.raises(sim.SimulationError):
        fits.comparator_offset(fits.select_rising(scan, 0.2, 0.0, 2e6))


# VARACTORS AND THE PRESET SWING
class RunCorner(FakeCorner):
    folder = "run"


def test_varactor_values_known_capacitance():
    omega = 2 * math.pi * fits.VARACTOR_FREQUENCY
    found = fits.varactor_values({"var_vp_im": omega * 70e-15, "var_vi_im": omega * 0.5e-12})
    assert found["vp"] == pytest.approx(70e-15, rel=1e-9)
    assert found["vi"] == pytest.approx(0.5e-12, rel=1e-9)


def test_varactor_values_missing_or_negative_fails():
    omega = 2 * math.pi * fits.VARACTOR_FREQUENCY
    with pytest.raises(sim.SimulationError):
        fits.varactor_values({"var_vp_im": omega * 70e-15})
    with pytest.raises(sim.SimulationError):
        fits.varactor_values({"var_vp_im": -omega * 70e-15, "var_vi_im": omega * 0.5e-12})


def test_varactor_deck_at_the_preset():
    preset = {"vreg": 2.517, "vp": 1.2585, "vi": 1.1421}
    lines = fits.varactor_deck(FakeCorner(), 3, preset, "sparse").splitlines()
    assert "VVP vp 0 dc 1.2585 ac 1" in lines and "VVI vi 0 dc 1.1421 ac 0" in lines
    assert "VSUP vsup 0 2.517" in lines
    assert ["VB2 b2 0 0", "VB1 b1 0 2.517", "VB0 b0 0 2.517"] == [line for line in lines if line.startswith("VB")]
    assert "XBGR vddh 0 vdd vbg ibt ib1 ib2 ib3 ib4 ib5 ib6 ib7 bgr" in lines and "VDD vdd 0 1.2" in lines
    assert not [line for line in lines if line.startswith("I")]


def test_filter_decks_take_the_measured_varactors():
    varactors = {"vp": 72e-15, "vi": 0.41e-12}
    proportional = fits.proportional_deck(FakeCorner(), varactors).splitlines()
    assert "CVAR vp vreg 7.2e-14" in proportional
    assert not [line for line in proportional if "0.3p" in line]
    integral = fits.lpf_deck(FakeCorner(), varactors).splitlines()
    assert "CVAR vp vreg 7.2e-14" in integral and "CVARI vi vreg 4.1e-13" in integral


def test_scan_deck_drives_the_measured_swing():
    _, text = fits.scan_deck(RunCorner(), 1.248)
    assert "BTP tp 0 V = 2.5 + 0.312 * " in text
    _, text = fits.scan_deck(RunCorner(), 0.956)
    assert "BTP tp 0 V = 2.5 + 0.239 * " in text


def test_scan_runs_its_cycles():
    whole = detector.REF_EDGE + fits.SCAN_CYCLES * detector.T_REF
    assert "tran 1p %.12g 0 " % whole in fits.scan_deck(RunCorner(), 1.248)[1]


def test_scan_deck_without_a_swing_fails():
    with pytest.raises(sim.SimulationError):
        fits.scan_deck(RunCorner(), 0.0)
    with pytest.raises(sim.SimulationError):
        fits.scan_deck(RunCorner(), float("nan"))


# OPERATING POINTS OF THE LINEAR LOOP
def test_slope_at_the_segment_that_holds_it():
    points = [(0.63, 6.30e9), (0.73, 6.32e9), (1.77, 6.46e9), (1.87, 6.47e9)]
    assert model.slope_at(points, 0.68) == pytest.approx(200e6, rel=1e-9)
    assert model.slope_at(points, 1.82) == pytest.approx(100e6, rel=1e-9)
    assert model.slope_at(list(reversed(points)), 1.0) == pytest.approx(0.14e9 / 1.04, rel=1e-9)


def test_slope_at_outside_extends_the_nearer_end():
    points = [(1.28, 6.394e9), (1.38, 6.409e9), (1.43, 6.415e9)]
    assert model.slope_at(points, 1.20) == pytest.approx(150e6, rel=1e-9)
    assert model.slope_at(points, 1.50) == pytest.approx(120e6, rel=1e-9)


def test_slope_at_bad_points_fails():
    with pytest.raises(sim.SimulationError):
        model.slope_at([(1.3, 6.4e9)], 1.3)
    with pytest.raises(sim.SimulationError):
        model.slope_at([(1.3, 6.4e9), (1.3, 6.5e9)], 1.3)
    with pytest.raises(sim.SimulationError):
        model.slope_at([(1.2, 6.5e9), (1.3, 6.4e9)], 1.25)


def table_params(lock_band=3, k_i=150e6):
    """Eight bands 100 MHz apart, each 200 MHz/V over the window's first 0.1 V, 100 MHz/V over its last and
    125 MHz/V between."""
    params = {"osc_k_i": k_i, "osc_band_lock": lock_band}
    for band in range(8):
        base = 6.6e9 - 0.1e9 * band
        points = [(0.63, base), (0.73, base + 20e6), (1.77, base + 150e6), (1.87, base + 160e6)]
        params["osc_points_%d" % band] = len(points)
        for k, (vi, f) in enumerate(points):
            params["osc_vi_%d_%d" % (band, k)] = vi
            params["osc_f_%d_%d" % (band, k)] = f
    return params


def test_search_bands_hold_the_target_between_the_ends():
    assert model.search_bands(table_params()) == [2, 3]
    assert model.search_bands(table_params(), target=6.61e9) == [0, 1]


def test_search_bands_none_or_missing_table_fails():
    with pytest.raises(sim.SimulationError):
        model.search_bands(table_params(), target=7.0e9)
    params = table_params()
    del params["osc_f_5_2"]
    with pytest.raises(sim.SimulationError):
        model.search_bands(params)


def test_loop_cases_lock_band_then_both_ends():
    cases = model.loop_cases(table_params(k_i=155e6), [2, 3])
    assert [label for label, _ in cases] == ["band 3 at the preset VI", "band 2, VI 0.63 to 0.73 V",
                                             "band 2, VI 1.77 to 1.87 V", "band 3, VI 0.63 to 0.73 V",
                                             "band 3, VI 1.77 to 1.87 V"]
    assert [k for _, k in cases] == pytest.approx([155e6, 200e6, 100e6, 200e6, 100e6], rel=1e-9)


def test_loop_cases_missing_input_fails():
    params = table_params()
    del params["osc_k_i"]
    with pytest.raises(sim.SimulationError):
        model.loop_cases(params, [3])


def test_worst_cases_nearest_bound_and_least_margin_in_both_orders():
    low, high = 3e6, 8e6
    near_low = ("a", {"bw_hz": 3.3e6, "pm_deg": 72.0})     # 1.10 over the low bound
    near_high = ("b", {"bw_hz": 7.0e6, "pm_deg": 64.0})    # 1.14 under the high bound
    middle = ("c", {"bw_hz": 5.0e6, "pm_deg": 70.0})
    for closed in ([near_low, near_high, middle], [middle, near_high, near_low]):
        widest, least = model.worst_cases(closed, low, high)
        assert widest[0] == "a" and least[0] == "b"
    widest, _ = model.worst_cases([("d", {"bw_hz": 7.6e6, "pm_deg": 70.0}), near_low], low, high)
    assert widest[0] == "d"
    widest, _ = model.worst_cases([near_low, ("e", {"bw_hz": 2.5e6, "pm_deg": 70.0})], low, high)
    assert widest[0] == "e"


def test_worst_cases_missing_input_fails():
    with pytest.raises(sim.SimulationError):
        model.worst_cases([], 3e6, 8e6)
    with pytest.raises(sim.SimulationError):
        model.worst_cases([("a", {"bw_hz": 5e6})], 3e6, 8e6)
    with pytest.raises(sim.SimulationError):
        model.worst_cases([("a", {"bw_hz": 5e6, "pm_deg": 70.0})], 8e6, 3e6)


def test_row_limits_of_the_bandwidth_row():
    assert model.row_limits(model.LIMITS, model.BANDWIDTH_ROW, 1e6) == (3e6, 8e6)


def test_row_limits_missing_row_or_bound_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "bandwidth"\nmin = 3\n')
    with pytest.raises(sim.SimulationError):
        model.row_limits(str(path), "bandwidth", 1e6)
    with pytest.raises(sim.SimulationError):
        model.row_limits(str(path), "phase_margin", 1.0)
    with pytest.raises(sim.SimulationError):
        model.row_limits(str(tmp_path / "none.toml"), "bandwidth", 1e6)


# PUMP TRIM FIELD
def test_field_for_the_operating_trim_is_zero():
    assert linear_loop.field_for(linear_loop.TRIM) == 0


def test_field_for_every_trim_is_its_offset():
    assert [linear_loop.field_for(trim) for trim in range(4)] == [3, 0, 1, 2]
    for trim in range(4):
        assert (linear_loop.field_for(trim) + linear_loop.TRIM) % 4 == trim


def test_field_for_a_code_out_of_range_fails():
    for trim in (-1, 4, None):
        with pytest.raises(linear_loop.LoopError):
            linear_loop.field_for(trim)


# SAMPLER AT THE LOCK ZERO
def test_fitted_zero_of_a_known_sine_on_either_side():
    for psi0 in (-2.9, 0.4, 3.0):
        for c in (0.0, 0.03):
            fit = (0.2 * math.cos(-psi0), 0.2 * math.sin(-psi0), c)
            for rising in (True, False):
                zero = fits.fitted_zero(fit, rising)
                value = fit[0] * math.sin(zero) + fit[1] * math.cos(zero) + c
                slope = fit[0] * math.cos(zero) - fit[1] * math.sin(zero)
                assert value == pytest.approx(0.0, abs=1e-12)
                assert (slope > 0) == rising
    # Without an offset the two zeros are half a turn apart.
    fit = (0.2, 0.0, 0.0)
    assert fits.fitted_zero(fit, True) == pytest.approx(0.0, abs=1e-12)
    assert abs(fits.fitted_zero(fit)) == pytest.approx(math.pi, abs=1e-12)
    with pytest.raises(sim.SimulationError):
        fits.fitted_zero((0.01, 0.0, 0.05))


def held_curve(theta, a=0.13, b=0.02):
    """A held sample whose slope is a + 2b at its rising zero (0) and a - 2b at its falling one (pi)."""
    return a * math.sin(theta) + b * math.sin(2 * theta)


def zero_deck_samples(sign, phase, share=-0.12, kick=0.2, step=0.2, count=12, offsets=(0.008, -0.008),
                      drift=-0.02):
    """(edge, bank, sample) of one zero deck on held_curve: the carrier at phase, a kick of sign times kick on edge 2,
    a step of sign times step from edge 4, the memory's share, each bank's own offset and a drift that both decks
    share."""
    samples, last = [], None
    for k in range(count):
        edge = 1.48e-9 + k * 5e-9
        theta = phase + sign * (kick if k == 2 else step if k >= 4 else 0.0)
        value = held_curve(theta) if last is None else (1 - share) * held_curve(theta) + share * last
        last = value
        samples.append((edge, k % 2, value + offsets[k % 2] + drift * math.exp(-edge / 20e-9)))
    return samples


def zero_found(phase, share=-0.12, kick=0.2, **options):
    plus = zero_deck_samples(1, phase, share, kick, **options)
    minus = zero_deck_samples(-1, phase, share, kick, **options)
    return fits.zero_values(plus, minus, 1.48e-9 + 10e-9, 1.48e-9 + 20e-9)


@pytest.mark.parametrize("share", [-0.12, 0.2])
def test_zero_values_known_slope_and_share_at_the_falling_zero(share):
    found = zero_found(math.pi + 0.1, share)
    step = 0.2
    expected = -(held_curve(math.pi + 0.1 + step) - held_curve(math.pi + 0.1 - step)) / (2 * step)
    assert found["a_s"] == pytest.approx(expected, rel=1e-4)
    # The falling zero's slope, a - 2b, not the rising one's a + 2b or the fundamental a.
    assert found["a_s"] == pytest.approx(0.09, rel=0.01)
    assert found["share"] == pytest.approx(share, abs=1e-9)
    assert found["zero_offset_rad"] == pytest.approx(-0.1, abs=0.02)
    assert found["kick_v"] == pytest.approx((1 - share) * (held_curve(math.pi + 0.3) - held_curve(math.pi - 0.1)) / 2,
                                            rel=1e-9)


def test_zero_values_samples_in_any_order():
    plus = zero_deck_samples(1, math.pi - 0.05)
    minus = zero_deck_samples(-1, math.pi - 0.05)
    kick, step = 1.48e-9 + 10e-9, 1.48e-9 + 20e-9
    found = fits.zero_values(list(reversed(plus)), minus, kick, step)
    assert found == fits.zero_values(plus, minus, kick, step)


def test_zero_values_at_the_rising_zero_or_with_the_decks_swapped_fails():
    with pytest.raises(sim.SimulationError, match="rises"):
        zero_found(0.05)
    plus = zero_deck_samples(1, math.pi)
    minus = zero_deck_samples(-1, math.pi)
    with pytest.raises(sim.SimulationError, match="rises"):
        fits.zero_values(minus, plus, 1.48e-9 + 10e-9, 1.48e-9 + 20e-9)


def test_zero_values_out_of_reach_small_kick_or_garbled_decks_fail():
    kick, step = 1.48e-9 + 10e-9, 1.48e-9 + 20e-9
    with pytest.raises(sim.SimulationError, match="zero lies"):
        zero_found(math.pi + 0.5)
    with pytest.raises(sim.SimulationError, match="only"):
        zero_found(math.pi, kick=0.01)
    plus = zero_deck_samples(1, math.pi)
    minus = zero_deck_samples(-1, math.pi)
    with pytest.raises(sim.SimulationError, match="samples"):
        fits.zero_values(plus[:-1], minus, kick, step)
    with pytest.raises(sim.SimulationError, match="samples"):
        fits.zero_values([], [], kick, step)
    with pytest.raises(sim.SimulationError, match="apart before the kick"):
        fits.zero_values(plus, zero_deck_samples(-1, math.pi, drift=-0.03), kick, step)
    shifted = [(edge + 1e-9, bank, value) for edge, bank, value in minus]
    with pytest.raises(sim.SimulationError, match="differ"):
        fits.zero_values(plus, shifted, kick, step)
    one_bank = [(edge, 0, value) for edge, _, value in plus]
    with pytest.raises(sim.SimulationError, match="alternate"):
        fits.zero_values(one_bank, [(edge, 0, value) for edge, _, value in minus], kick, step)
    with pytest.raises(sim.SimulationError, match="at the kick"):
        fits.zero_values(plus, minus, kick + 2.5e-9, step)
    with pytest.raises(sim.SimulationError, match="three after"):
        fits.zero_values(plus[:7], minus[:7], kick, step)
    with pytest.raises(sim.SimulationError, match="not finite"):
        fits.zero_values(plus[:-1] + [(plus[-1][0], 1, float("nan"))], minus, kick, step)


def test_zero_schedule_kicks_then_steps_bank_a_with_edges_after():
    kick, step, stop = fits.zero_schedule()
    first = detector.REF_EDGE + detector.CKS_FALL
    assert kick == pytest.approx(first + 2 * detector.T_REF)
    assert step == pytest.approx(first + 4 * detector.T_REF)
    assert stop == pytest.approx(first + 11 * detector.T_REF + 1.5e-9)
    for kick_edge, step_edge, edges in ((3, 6, 11), (2, 3, 11), (4, 4, 11), (2, 4, 6), (0, 4, 11)):
        with pytest.raises(sim.SimulationError):
            fits.zero_schedule(kick_edge, step_edge, edges)


def test_zero_corners_kick_and_step_with_the_deck_sign():
    kick, step, _ = fits.zero_schedule()
    ramp = detector.KICK_RAMP
    for sign in (1, -1):
        corners = dict(fits.zero_corners(sign))
        assert corners[kick - ramp] == corners[kick + ramp] == pytest.approx(sign * fits.ZERO_KICK_RAD)
        assert corners[kick + 2 * ramp] == corners[step - 2 * ramp] == 0.0
        assert corners[step - ramp] == pytest.approx(sign * fits.ZERO_STEP_RAD)
        assert max(corners) == pytest.approx(step - ramp)


ZERO_HOLDING = {"vbp": 0.4751, "vbn": 0.4752, "x3.hb_p": 0.4753, "x3.hb_n": 0.4754}


def test_zero_deck_puts_gmpump_on_the_held_nodes():
    folder, text = fits.zero_deck(RunCorner(), 1.086, -3.9, "zero_minus", -1, ZERO_HOLDING)
    assert folder == os.path.join("run", "zero_minus")
    assert "XP vreg vdd 0 vap van vbp vbn cks0 cks1 en t1 t0 ip ii ib gmpump" in text
    assert "XBGR vddh 0 vdd vbg ib0 ib1 ib2 ib3 ib ib5 ib6 ib7 bgr" in text and "IBIAS" not in text
    assert not [line for line in text.splitlines() if line.startswith("CAP ") or line.startswith("CBN ")]
    assert "X3 vdd 0 sp sn cks0 cks1 rst flag cmp lockdet" in text
    assert "BTP tp 0 V = 2.5 + 0.2715 * " in text
    kick, step, stop = fits.zero_schedule()
    assert "%.12g, %.12g" % (step - detector.KICK_RAMP, -fits.ZERO_STEP_RAD) in text
    assert "tran 1p %.12g 0 %.12g" % (stop, fits.ZERO_MAX_STEP) in text
    with pytest.raises(sim.SimulationError):
        fits.zero_deck(RunCorner(), 0.0, -3.9, "zero_plus", 1, ZERO_HOLDING)
    with pytest.raises(sim.SimulationError):
        fits.zero_deck(RunCorner(), 1.086, -3.9, "zero_plus", 0.5, ZERO_HOLDING)


def test_zero_deck_takes_newtons_operating_point_with_both_banks_held():
    _, text = fits.zero_deck(RunCorner(), 1.086, -3.9, "zero_plus", 1, ZERO_HOLDING)
    lines = text.splitlines()
    assert "optran" not in text
    assert ".options rshunt=1e12" in lines
    held = (".ic v(vbp)=0.475100 v(vap)=0.475100 v(vbn)=0.475200 v(van)=0.475200 v(x3.hb_p)=0.475300 "
            "v(x3.ha_p)=0.475300 v(x3.hb_n)=0.475400 v(x3.ha_n)=0.475400")
    assert held in lines
    assert lines.index(held) < lines.index(".control")
    with pytest.raises(sim.SimulationError, match="held levels"):
        fits.zero_deck(RunCorner(), 1.086, -3.9, "zero_plus", 1, {"vbp": 0.47})
    with pytest.raises(sim.SimulationError, match="held levels"):
        fits.zero_deck(RunCorner(), 1.086, -3.9, "zero_plus", 1, dict(ZERO_HOLDING, vap=0.47))


def test_zero_deck_holds_refbufs_flop_with_bank_a_tracking():
    _, text = fits.zero_deck(RunCorner(), 1.086, -3.9, "zero_plus", 1, ZERO_HOLDING)
    lines = text.splitlines()
    vdd = RunCorner().vdd
    flop = ".ic v(x1.m1)=%g v(x1.m2)=0 v(x1.q)=%g v(x1.qb)=0 v(x1.s1)=%g v(x1.s2)=0" % (vdd, vdd, vdd)
    assert flop in lines and lines.index(flop) < lines.index(".control")


def write_scan(folder, first, later=None):
    """A scan deck's waveform file whose first row holds the nodes of first and whose later rows hold later."""
    os.makedirs(os.path.join(folder, "scan"))
    with open(os.path.join(folder, "scan", "scan.txt"), "w") as handle:
        for time, values in ((0.0, first), (1e-9, later or first)):
            handle.write(" ".join("%g %g" % (time, values.get(node, 0.1)) for node in detector.SAVED) + "\n")


class ScanCorner(FakeCorner):
    def __init__(self, folder):
        self.folder = folder


def test_zero_held_takes_each_tracking_twin_at_the_scans_operating_point(tmp_path):
    write_scan(str(tmp_path), {"cks0": 1.2, "cks1": 0.0, "vap": 0.50, "van": 0.51, "vbp": 0.9, "vbn": 0.8,
                               "x3.ha_p": 0.52, "x3.ha_n": 0.53, "x3.hb_p": 0.7, "x3.hb_n": 0.6},
               {"cks0": 0.0, "cks1": 1.2, "vap": 0.3, "van": 0.3, "x3.ha_p": 0.3, "x3.ha_n": 0.3})
    held = fits.zero_held(ScanCorner(str(tmp_path)))
    assert held == {"vbp": 0.50, "vbn": 0.51, "x3.hb_p": 0.52, "x3.hb_n": 0.53}


def test_zero_held_with_bank_b_tracking_takes_bank_bs_own_levels(tmp_path):
    write_scan(str(tmp_path), {"cks0": 0.0, "cks1": 1.2, "vap": 0.9, "van": 0.8, "vbp": 0.50, "vbn": 0.51,
                               "x3.ha_p": 0.7, "x3.ha_n": 0.6, "x3.hb_p": 0.52, "x3.hb_n": 0.53})
    held = fits.zero_held(ScanCorner(str(tmp_path)))
    assert held == {"vbp": 0.50, "vbn": 0.51, "x3.hb_p": 0.52, "x3.hb_n": 0.53}


def test_zero_held_with_no_bank_tracking_or_levels_off_the_supply_fails(tmp_path):
    write_scan(str(tmp_path / "none_tracks"), {"cks0": 0.0, "cks1": 0.0, "vap": 0.5, "van": 0.5, "x3.ha_p": 0.5,
                                               "x3.ha_n": 0.5})
    with pytest.raises(sim.SimulationError, match="one bank must track"):
        fits.zero_held(ScanCorner(str(tmp_path / "none_tracks")))
    write_scan(str(tmp_path / "low"), {"cks0": 1.2, "cks1": 0.0, "vap": 0.5, "van": -0.01, "x3.ha_p": 0.5,
                                       "x3.ha_n": 0.5})
    with pytest.raises(sim.SimulationError, match="outside the supply"):
        fits.zero_held(ScanCorner(str(tmp_path / "low")))
    write_scan(str(tmp_path / "low_b"), {"cks0": 0.0, "cks1": 1.2, "vbp": 0.5, "vbn": 1.3, "x3.hb_p": 0.5,
                                         "x3.hb_n": 0.5})
    with pytest.raises(sim.SimulationError, match="outside the supply"):
        fits.zero_held(ScanCorner(str(tmp_path / "low_b")))
    with pytest.raises(sim.SimulationError, match="no waveform file"):
        fits.zero_held(ScanCorner(str(tmp_path / "none")))


def test_zero_values_with_bank_b_kicked_read_as_with_bank_a():
    plus = [(edge, 1 - bank, value) for edge, bank, value in zero_deck_samples(1, math.pi + 0.1)]
    minus = [(edge, 1 - bank, value) for edge, bank, value in zero_deck_samples(-1, math.pi + 0.1)]
    swapped = fits.zero_values(plus, minus, 1.48e-9 + 10e-9, 1.48e-9 + 20e-9)
    assert swapped == zero_found(math.pi + 0.1)


# PUMP SETTLING
def test_mean_delay_of_one_and_two_poles():
    times = [k * 10e-12 for k in range(5000)]
    first = [0.0 if t < 5e-9 else 1 - math.exp(-(t - 5e-9) / 2e-9) for t in times]
    delay, settled = fits.mean_delay(times, first, 5e-9, 49e-9)
    assert delay == pytest.approx(2e-9, rel=2e-3)
    assert settled == pytest.approx(1.0, rel=1e-6)
    a, b = 2.5e-9, 1.5e-9
    second = [0.0 if t < 5e-9 else 3 * (1 - (a * math.exp(-(t - 5e-9) / a) - b * math.exp(-(t - 5e-9) / b)) / (a - b))
              for t in times]
    assert fits.mean_delay(times, second, 5e-9, 49e-9)[0] == pytest.approx(a + b, rel=2e-3)
    # A factor of two in tau is seen.
    slower = [0.0 if t < 5e-9 else 1 - math.exp(-(t - 5e-9) / 4e-9) for t in times]
    assert fits.mean_delay(times, slower, 5e-9, 49e-9)[0] == pytest.approx(4e-9, rel=5e-3)


def test_mean_delay_of_a_slow_pole_from_its_extrapolated_tail():
    """A pole of 12 ns, as VP's with R_P five times its size, is still 6 % from settled after seven holds."""
    times = [k * 10e-12 for k in range(4000)]
    slow = [1 - math.exp(-t / 12e-9) for t in times]
    delay, settled = fits.mean_delay(times, slow, 0.0, 35e-9)
    assert delay == pytest.approx(12e-9, rel=0.01)
    assert settled == pytest.approx(1.0, rel=0.005)


def test_mean_delay_of_a_settled_response_with_noise_on_its_last_holds():
    times = [k * 10e-12 for k in range(4000)]
    # A creep of a millionth, growing hold by hold, as a settled probe current's last digits wander.
    fast = [1 - math.exp(-t / 1.5e-9) + 1e-6 * max(0.0, (t - 20e-9) / 5e-9) ** 2 for t in times]
    delay, settled = fits.mean_delay(times, fast, 0.0, 35e-9)
    assert delay == pytest.approx(1.5e-9, rel=0.01)
    assert settled == pytest.approx(1.0, rel=1e-4)


def test_mean_delay_still_moving_or_outside_the_run_fails():
    times = [k * 10e-12 for k in range(3000)]
    slow = [1 - math.exp(-t / 60e-9) for t in times]
    with pytest.raises(sim.SimulationError, match="still moving"):
        fits.mean_delay(times, slow, 0.0, 29e-9)
    with pytest.raises(sim.SimulationError):
        fits.mean_delay(times, slow, 0.0, 40e-9)


def two_poles(since, a, b):
    """Unit step response of two poles a and b (s) at `since` after the step."""
    if a == b:
        return 1 - (1 + since / a) * math.exp(-since / a)
    return 1 - (a * math.exp(-since / a) - b * math.exp(-since / b)) / (a - b)


def settle_file(path, tau_vp=(4.9e-9, 2.5e-9), tau_i=4.6e-9, g_p=82e-6, g_i=61e-6, r_p=7390.0, shift=0.0):
    """A settling deck's settle.txt: CKS0 falling at bank A's edges, VP stepping from the kicked edge through two
    poles, and the I probe's current through one."""
    kick, stop = fits.settle_schedule()
    with open(path, "w") as handle:
        for k in range(int((stop + 0.5e-9) / 10e-12)):
            t = k * 10e-12
            phase = (t - (detector.REF_EDGE + detector.CKS_FALL + shift)) % 10e-9
            clock = 0.0 if phase < 5e-9 else 1.2
            since = max(0.0, t - kick - shift)
            vp = 1.25 + g_p * r_p * fits.SETTLE_STEP_V * two_poles(since, *tau_vp)
            current = g_i * fits.SETTLE_STEP_V * (1 - math.exp(-since / tau_i)) * (since > 0) + 3e-9
            handle.write("%.6e %.6e %.6e %.6e %.6e %.6e\n" % (t, clock, t, vp, t, current))


def test_settle_values_known_poles(tmp_path):
    settle_file(str(tmp_path / "settle.txt"))
    params = {"lpf_r_p": 7390.0, "lpf_c_p": 0.34e-12}
    values, check = fits.settle_values(str(tmp_path), 1.2, params)
    assert check["vp_delay_s"] == pytest.approx(7.4e-9, rel=0.01)
    assert values["pump_tau_p"] == pytest.approx(7.4e-9 - 7390.0 * 0.34e-12, rel=0.015)
    assert values["pump_tau_i"] == pytest.approx(4.6e-9, rel=0.01)
    assert check["g_p"] == pytest.approx(82e-6, rel=0.01)
    assert check["g_i"] == pytest.approx(61e-6, rel=0.01)


def test_settle_values_on_the_wrong_bank_or_a_missing_file_fails(tmp_path):
    settle_file(str(tmp_path / "settle.txt"), shift=5e-9)
    with pytest.raises(sim.SimulationError, match="CKS0 falls"):
        fits.settle_values(str(tmp_path), 1.2, {"lpf_r_p": 7390.0, "lpf_c_p": 0.34e-12})
    with pytest.raises(sim.SimulationError):
        fits.settle_values(str(tmp_path / "none"), 1.2, {"lpf_r_p": 7390.0, "lpf_c_p": 0.34e-12})


def test_settle_values_vp_faster_than_its_filter_fails(tmp_path):
    settle_file(str(tmp_path / "settle.txt"), tau_vp=(1e-9, 0.5e-9))
    with pytest.raises(sim.SimulationError, match="under R_P C_P"):
        fits.settle_values(str(tmp_path), 1.2, {"lpf_r_p": 7390.0, "lpf_c_p": 0.34e-12})


def test_settle_deck_steps_each_bank_while_it_tracks():
    text = fits.settle_deck(RunCorner(), {"vp": 55e-15, "vi": 243e-15}, 1.32, 2.517, 0.524)
    kick, _ = fits.settle_schedule()
    a_step = kick - detector.T_REF / 2
    assert "VVAP vaps 0 PWL(0 0.524 %.6g 0.524 %.6g 0.549)" % (a_step, a_step + 0.1e-9) in text
    assert "VVBN vbns 0 PWL(0 0.524 %.6g 0.524 %.6g 0.499)" % (a_step + detector.T_REF,
                                                             a_step + detector.T_REF + 0.1e-9) in text
    assert "VREGS vreg_s 0 2.517" in text and "VBYP byp 0 2.517" in text
    assert "XBGR vddh 0 vdd vbg ib0 ib1 ib2 ib3 ib ib5 ib6 ib7 bgr" in text and "IBIAS" not in text
    assert "VMI iim ii 0" in text and "XF vreg 0 ip ii vp vi vc byp pre lpf" in text
    assert "CVP vp vreg 5.5e-14" in text
    assert "v(xr.q)=0 " in text and "v(xr.qb)=1.2" in text
