import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import linear_loop  # noqa: E402
import model  # noqa: E402
import sim  # noqa: E402

DESIGN = os.path.join(ROOT, "tests", "cases", "plant_design.params")


# FILTER
def filter_results(c_i=100e-12, c_2=5e-12, r_z=13e3, v_b=1.25, r_pre=2e3, frequency=1e5):
    omega = 2 * math.pi * frequency
    off = 2e-9
    return {"lpf_yc_re": 1 / r_z, "lpf_yc_im": omega * c_i, "lpf_yi_re": 1 / r_z, "lpf_yi_im": omega * c_2,
            "lpf_vb": v_b, "lpf_ioff": off, "lpf_ion": off + (1.35 - v_b) / r_pre}


def test_lpf_values_known_network():
    values = model.lpf_values(filter_results())
    assert values["lpf_c_i"] == pytest.approx(100e-12, rel=1e-9)
    assert values["lpf_c_2"] == pytest.approx(5e-12, rel=1e-9)
    assert values["lpf_r_z"] == pytest.approx(13e3, rel=1e-9)
    assert values["lpf_v_b"] == pytest.approx(1.25)
    assert values["lpf_r_pre"] == pytest.approx(2e3, rel=1e-6)


def test_lpf_values_capacitors_not_swapped():
    values = model.lpf_values(filter_results(c_i=80e-12, c_2=4e-12))
    assert values["lpf_c_i"] == pytest.approx(80e-12, rel=1e-9)
    assert values["lpf_c_2"] == pytest.approx(4e-12, rel=1e-9)


def test_lpf_values_missing_input_fails():
    results = filter_results()
    del results["lpf_yi_im"]
    with pytest.raises(sim.SimulationError):
        model.lpf_values(results)


def test_lpf_values_negative_capacitance_fails():
    results = filter_results()
    results["lpf_yc_im"] = -results["lpf_yc_im"]
    with pytest.raises(sim.SimulationError):
        model.lpf_values(results)


def test_lpf_values_preset_current_of_wrong_sign_fails():
    results = filter_results()
    results["lpf_ion"] = results["lpf_ioff"] - 1e-6
    with pytest.raises(sim.SimulationError):
        model.lpf_values(results)


def test_proportional_values_known_pole():
    values = model.proportional_values({"lpf_r": 6460.0, "lpf_pole": 34e6})
    assert values["lpf_r_p"] == pytest.approx(6460.0)
    assert values["lpf_c_p"] == pytest.approx(1 / (2 * math.pi * 6460.0 * 34e6), rel=1e-9)


def test_proportional_values_garbled_input_fails():
    with pytest.raises(sim.SimulationError):
        model.proportional_values({"lpf_r": 6460.0, "lpf_pole": float("nan")})


# PUMPS, VIMON, REGULATOR, REFDET
def gmpump_results(scale=1.0):
    results = {}
    for code in range(4):
        results["t%d_ip_g" % code] = scale * 100e-6 * (code + 1)
        results["t%d_ii_g" % code] = scale * 30e-6 * (code + 1)
    return results


def test_pump_values_each_trim_and_output():
    values = model.pump_values(gmpump_results())
    assert values["pump_g_p_3"] == pytest.approx(400e-6)
    assert values["pump_g_i_0"] == pytest.approx(30e-6)
    assert values["pump_g_p_1"] == pytest.approx(200e-6)


def test_pump_values_wrong_sign_fails():
    with pytest.raises(sim.SimulationError):
        model.pump_values(gmpump_results(scale=-1.0))


def test_pump_values_missing_trim_fails():
    results = gmpump_results()
    del results["t2_ii_g"]
    with pytest.raises(sim.SimulationError):
        model.pump_values(results)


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
    assert model.comparator_offset(pairs) == pytest.approx(0.075)


def test_comparator_offset_order_of_samples_does_not_matter():
    pairs = [(0.01 * k, 0.01 * k > 0.075) for k in range(-19, 20)]
    assert model.comparator_offset(list(reversed(pairs))) == pytest.approx(0.075)


def test_comparator_offset_other_polarity_is_negative():
    pairs = [(0.01 * k, 0.01 * k < -0.075) for k in range(-19, 20)]
    assert model.comparator_offset(pairs) == pytest.approx(-0.075)


def test_comparator_offset_never_toggling_fails():
    with pytest.raises(sim.SimulationError):
        model.comparator_offset([(0.01 * k, False) for k in range(10)])


def test_comparator_offset_overlap_fails():
    with pytest.raises(sim.SimulationError):
        model.comparator_offset([(0.0, True), (0.1, False), (0.2, True)])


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


# PARAMETER FILE AND SCENARIO LOGS
def test_params_round_trip(tmp_path):
    path = str(tmp_path / "plant.params")
    model.write_params(path, {"lpf_c_i": 1.0e-10, "osc_k_p": 2.5e7})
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
    symbols = {"A_s": a_s, "G_P": 1e-4, "K_P": g_k / 1e-4, "R_P": r_p, "C_P": 1e-18, "C_I": c, "C2": 0.0,
               "K_I": 1e8}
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
                           "+scenario=step"], capture_output=True,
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


def test_scan_offsets_pass_over_a_scan_on_one_side():
    crossing = [(0.01 * k, 0.01 * k > 0.075) for k in range(-19, 20)]
    below = [(-0.01 * k, False) for k in range(20)]
    assert model.scan_offsets([below, crossing]) == pytest.approx([0.075])
    assert model.scan_offsets([crossing, below]) == pytest.approx([0.075])


def test_scan_offsets_one_each():
    first = [(0.01 * k, 0.01 * k > 0.045) for k in range(-19, 20)]
    second = [(0.01 * k, 0.01 * k > 0.055) for k in range(-19, 20)]
    assert model.scan_offsets([first, second]) == pytest.approx([0.045, 0.055])


def test_scan_offsets_none_switching_fails():
    with pytest.raises(sim.SimulationError):
        model.scan_offsets([[(0.1, True), (0.2, True)], [(-0.1, False)]])
