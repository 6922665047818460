import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fits  # noqa: E402
import linear_loop  # noqa: E402
import match  # noqa: E402
import sim  # noqa: E402

T_REF = 5e-9
V_B = 1.25
# A proportional loop of gain g = 2 pi T K_P R_P G_P A_s = 0.2 a cycle: A_s G_P R_P = 0.12 V/rad.
LOOP_GAIN = 0.2
A_S, G_P, R_P = 0.2, 1e-4, 6000.0
K_P = LOOP_GAIN / (2 * math.pi * T_REF * A_S * G_P * R_P)


def loop_params(k_i=1e-3, c_p=1e-18, g_i=5e-5, memory=0.0, tau_p=0.0, tau_i=0.0):
    """A plant whose P path settles within a step (tiny C_P) and whose I path is off (K_I of 1 mHz/V)."""
    values = {"sampler_a_s": A_S, "lpf_r_p": R_P, "lpf_c_p": c_p, "lpf_v_b": V_B, "lpf_c_i": 100e-12,
              "lpf_r_z": 13e3, "lpf_c_2": 5e-12, "lpf_r_pre": 6e3, "osc_k_p": K_P, "osc_k_i": k_i,
              "sampler_memory": memory, "pump_tau_p": tau_p, "pump_tau_i": tau_i}
    for trim in range(4):
        values["pump_g_p_%d" % trim] = G_P
        values["pump_g_i_%d" % trim] = g_i
    return values


def run_edges(count, first=2.0):
    return [{"edge": k, "time_s": 1e-6 + k * T_REF, "bank": k % 2, "error_deg": first if k == 0 else 0.0}
            for k in range(count)]


def preset(error=2.0, ferr=0.0, vp=V_B, vi=1.3, vb=V_B, vreg=2.5):
    return {"error_deg": error, "ferr_hz": ferr, "vp_v": vp, "vi_v": vi, "vb_v": vb, "vreg_v": vreg}


def errors_of(rows):
    return [row["error_deg"] for row in rows]


def decay_root(g):
    """Error left each cycle: the larger root of z^2 - (1 - 0.9 g) z + 0.1 g."""
    return ((1 - 0.9 * g) + math.sqrt((1 - 0.9 * g) ** 2 - 0.4 * g)) / 2


# MODEL RUN AGAINST CLOSED FORMS
def test_first_edge_is_the_preset(tmp_path):
    found = match.model_run(str(tmp_path), run_edges(3, 17.5), preset(17.5), loop_params())
    assert found[0]["error_deg"] == pytest.approx(17.5, abs=1e-5)
    assert [row["time_s"] for row in found] == pytest.approx([0.0, T_REF, 2 * T_REF], abs=1e-15)


def test_proportional_loop_decays_by_its_factor(tmp_path):
    """With the I path off a first-order sampled loop leaves 1 - g of the error each cycle. The plant's pump and
    filter each take one step, so two of the 20 steps of a cycle still see the last sample, and the error falls
    by the larger root of z^2 - (1 - 0.9 g) z + 0.1 g."""
    errors = errors_of(match.model_run(str(tmp_path), run_edges(12), preset(), loop_params()))
    ratios = [b / a for a, b in zip(errors[4:], errors[5:])]
    assert errors[0] > errors[1] > errors[-1] > 0
    for ratio in ratios:
        assert ratio == pytest.approx(1 - LOOP_GAIN, rel=0.01)
        assert ratio == pytest.approx(decay_root(LOOP_GAIN), rel=2e-3)


def test_twice_the_gain_is_seen(tmp_path):
    params = loop_params()
    params["osc_k_p"] = 2 * K_P
    errors = errors_of(match.model_run(str(tmp_path), run_edges(12), preset(), params))
    assert errors[8] / errors[7] == pytest.approx(decay_root(2 * LOOP_GAIN), rel=2e-3)
    assert errors[8] / errors[7] < 0.9 * decay_root(LOOP_GAIN)


def test_frequency_error_held_at_its_phase(tmp_path):
    """The P path alone holds a free-running error of 1 MHz at asin(1 MHz / (K_P R_P G_P A_s)) above the zero."""
    steady = math.degrees(math.asin(1e6 / (K_P * R_P * G_P * A_S)))
    errors = errors_of(match.model_run(str(tmp_path), run_edges(40, 0.0), preset(0.0, 1e6), loop_params()))
    assert errors[-1] == pytest.approx(steady, rel=2e-3)
    assert steady == pytest.approx(9.03, abs=0.01)


def test_integral_path_ramps_at_its_rate(tmp_path):
    """With the error held, VI moves by G_I A_s sin(e) T / (C_I + C2) a cycle, downwards for a tank that runs fast."""
    found = match.model_run(str(tmp_path), run_edges(40, 0.0), preset(0.0, 1e6), loop_params())
    steady = math.radians(found[-1]["error_deg"])
    expected = -5e-5 * A_S * math.sin(steady) * T_REF / 105e-12
    slope = (found[-1]["vi_v"] - found[-21]["vi_v"]) / 20
    assert slope == pytest.approx(expected, rel=0.01)


def test_proportional_path_sets_vp(tmp_path):
    """VP settles at V_B - R_P G_P A_s sin(e) once the error holds."""
    found = match.model_run(str(tmp_path), run_edges(40, 0.0), preset(0.0, 1e6), loop_params())
    steady = math.radians(found[-1]["error_deg"])
    assert found[-1]["vp_v"] == pytest.approx(V_B - R_P * G_P * A_S * math.sin(steady), abs=2e-5)


def test_start_holds_vp(tmp_path):
    """A start off V_B keeps VP there until the first sample reaches the filter."""
    params = loop_params(c_p=1e-12)
    found = match.model_run(str(tmp_path), run_edges(2, 0.0), preset(0.0, 0.0, vp=1.3), params, read_delay=0.0)
    assert found[0]["vp_v"] == pytest.approx(1.3, abs=1e-6)


# ERROR FIGURE
def test_err_pct_zero_for_equal_lists():
    errors = [20.0, 12.0, 6.0, 2.0]
    assert match.model_err_pct(errors, list(errors), 20.0) == 0.0


def test_err_pct_of_a_scaled_list():
    errors = [20.0, 10.0, 5.0, 0.0]
    # differences 10, 5, 2.5, 0: rms sqrt(131.25 / 4) = 5.728 of 20 deg
    assert match.model_err_pct(errors, [1.5 * e for e in errors], 20.0) == pytest.approx(28.64, abs=0.01)
    assert match.model_err_pct([1.5 * e for e in errors], errors, 20.0) == pytest.approx(28.64, abs=0.01)


def test_err_pct_catches_a_sign_swap():
    errors = [20.0, 10.0, 5.0, 0.0]
    assert match.model_err_pct(errors, [-e for e in errors], 20.0) == pytest.approx(114.56, abs=0.01)


def test_err_pct_takes_the_step_by_magnitude():
    assert match.model_err_pct([-20.0, -10.0], [-20.0, -12.0], -20.0) == pytest.approx(100 * math.sqrt(2) / 20)


@pytest.mark.parametrize("run, fitted, step", [
    ([1.0, 2.0], [1.0], 20.0),
    ([], [], 20.0),
    ([1.0, 2.0], [1.0, 2.0], 0.0),
    ([1.0, float("nan")], [1.0, 2.0], 20.0),
    ([1.0, 2.0], [1.0, "x"], 20.0),
])
def test_err_pct_refuses_bad_input(run, fitted, step):
    with pytest.raises(sim.SimulationError):
        match.model_err_pct(run, fitted, step)


# COMPARISON PRINTOUT
def test_comparison_lines_difference_is_run_less_model():
    run = run_edges(2, 10.0)
    fitted = [{"edge": 0, "time_s": 0.0, "error_deg": 10.0, "vp_v": 1.25, "vi_v": 1.3},
              {"edge": 1, "time_s": T_REF, "error_deg": 3.0, "vp_v": 1.24, "vi_v": 1.3}]
    lines = match.comparison_lines("ten", match.checked_edges(run), fitted)
    assert len(lines) == 2
    assert "bank B" in lines[1] and "difference  -3.000 deg" in lines[1]


def test_comparison_lines_refuse_unequal_lists():
    with pytest.raises(sim.SimulationError):
        match.comparison_lines("ten", match.checked_edges(run_edges(3)), [])


# INPUTS
def test_missing_edge_field_fails(tmp_path):
    edges = run_edges(3)
    del edges[1]["bank"]
    with pytest.raises(sim.SimulationError, match="no bank"):
        match.model_run(str(tmp_path), edges, preset(), loop_params())


def test_edges_out_of_order_fail():
    edges = run_edges(3)
    edges[1]["edge"], edges[2]["edge"] = 2, 1
    with pytest.raises(sim.SimulationError):
        match.checked_edges(edges)


def test_edges_two_periods_apart_fail():
    edges = run_edges(3)
    edges[2]["time_s"] += T_REF
    with pytest.raises(sim.SimulationError, match="reference period"):
        match.checked_edges(edges)


def test_edges_on_one_bank_fail():
    edges = run_edges(3)
    edges[1]["bank"] = 0
    with pytest.raises(sim.SimulationError, match="bank"):
        match.checked_edges(edges)


def test_one_edge_fails():
    with pytest.raises(sim.SimulationError):
        match.checked_edges(run_edges(1))


def test_preset_missing_frequency_error_fails(tmp_path):
    start = preset()
    del start["ferr_hz"]
    with pytest.raises(sim.SimulationError, match="ferr_hz"):
        match.model_run(str(tmp_path), run_edges(3), start, loop_params())


def test_preset_not_the_first_edge_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match="not the run's first"):
        match.model_run(str(tmp_path), run_edges(3, 2.0), preset(-2.0), loop_params())


def test_preset_vi_outside_the_supply_fails():
    with pytest.raises(sim.SimulationError):
        match.checked_preset(preset(vi=3.3), match.checked_edges(run_edges(3)))


def test_missing_parameter_fails(tmp_path):
    params = loop_params()
    del params["pump_g_i_1"]
    with pytest.raises(sim.SimulationError, match="pump_g_i_1"):
        match.model_run(str(tmp_path), run_edges(3), preset(), params)


def test_negative_oscillator_gain_fails():
    params = loop_params()
    params["osc_k_p"] = -K_P
    with pytest.raises(sim.SimulationError, match="osc_k_p"):
        match.plant_values(params, preset())


def test_pump_gains_of_opposite_sign_stop_the_plant(tmp_path):
    params = loop_params(g_i=-5e-5)
    with pytest.raises(sim.SimulationError, match="stopped"):
        match.model_run(str(tmp_path), run_edges(3), preset(), params)


def test_testbench_stops_without_its_preset(tmp_path):
    image = match.build(str(tmp_path))
    path = str(tmp_path / "plant.params")
    fits.write_params(path, match.plant_values(loop_params(), preset()))
    result = subprocess.run(["vvp", "-n", image, "+params=" + path, "+trim=1", "+edges=3", "+error_deg=2",
                             "+vp=1.25", "+read_ns=1"], cwd=str(tmp_path), capture_output=True, text=True)
    assert "no +vi given" in result.stdout + result.stderr
    assert result.returncode != 0


def test_parse_edges_refuses_garbled_and_short_logs():
    with pytest.raises(sim.SimulationError, match="unreadable"):
        match.parse_edges("edge 0 0.0 2.0 1.25\n", 1)
    with pytest.raises(sim.SimulationError, match="1 edges of 2"):
        match.parse_edges("edge 0 0.0 2.0 1.25 1.3\n", 2)
    with pytest.raises(sim.SimulationError, match="in place"):
        match.parse_edges("edge 1 0.0 2.0 1.25 1.3\n", 1)


# THE PLANT'S TWO FORMS
def realistic_params(memory=-0.12, tau_p=4.9e-9, tau_i=4.6e-9):
    """The model bench's plant at typ, rounded: both paths on, the pump settling and the sampler's memory."""
    values = loop_params(k_i=156e6, c_p=0.34e-12, g_i=61e-6, memory=memory, tau_p=tau_p, tau_i=tau_i)
    for trim in range(4):
        values["pump_g_p_%d" % trim] = 82e-6
    values.update({"sampler_a_s": 0.176, "lpf_r_p": 7390.0, "lpf_c_i": 87.3e-12, "lpf_c_2": 6.2e-12,
                   "osc_k_p": 38.9e6})
    return values


def sampled(params, start, count, **scales):
    symbols = linear_loop.gains(params)
    return linear_loop.trajectory(symbols, match.trajectory_preset(start), count, **scales)


@pytest.mark.parametrize("memory, tau", [(0.0, 0.0), (-0.12, 4.8e-9), (0.2, 2e-9)])
def test_the_plant_in_icarus_and_the_sampled_loop_agree(tmp_path, memory, tau):
    """The plant of model/sv on its 0.25 ns steps against the exact solution over each hold: the same errors to a
    small share of the preset, from the same preset with a free-running error."""
    params = realistic_params(memory, tau, tau)
    start = preset(40.0, 0.3e6, vp=1.27, vi=1.32, vb=1.26)
    icarus = errors_of(match.model_run(str(tmp_path), run_edges(40, 40.0), start, params))
    exact = errors_of(sampled(params, start, 40))
    assert match.model_err_pct(exact, icarus, 40.0) < 1.5
    assert icarus[-1] == pytest.approx(exact[-1], abs=0.3)


def test_memory_and_settling_each_move_the_plant_in_icarus(tmp_path):
    start = preset(40.0, 0.0, vp=1.26, vi=1.32, vb=1.26)
    plain = errors_of(match.model_run(str(tmp_path / "plain"), run_edges(12, 40.0), start, realistic_params(0, 0, 0)))
    slow = errors_of(match.model_run(str(tmp_path / "slow"), run_edges(12, 40.0), start,
                                     realistic_params(0, 4.8e-9, 4.6e-9)))
    carried = errors_of(match.model_run(str(tmp_path / "carried"), run_edges(12, 40.0), start,
                                        realistic_params(0.3, 0, 0)))
    assert match.model_err_pct(plain, slow, 40.0) > 2
    assert match.model_err_pct(plain, carried, 40.0) > 2


def test_the_run_sets_v_b_and_vreg_of_the_plant():
    """V_B and VREG come from the run's preset, whatever the lpf fit's V_B at 2.5 V."""
    values = match.plant_values(dict(loop_params(), lpf_v_b=1.24996), preset(vb=1.2611, vreg=2.5222))
    assert values["lpf_v_b"] == 1.2611
    assert values["osc_vreg0"] == 2.5222


def test_the_run_v_b_leaves_no_offset(tmp_path):
    """VP starting at the run's own V_B with no free-running error settles on the zero; at a V_B 11 mV off it
    would hold 11 mV / (A_s G_P R_P) away."""
    params = dict(loop_params(), lpf_v_b=1.25)
    found = match.model_run(str(tmp_path), run_edges(30, 0.0), preset(0.0, 0.0, vp=1.261, vb=1.261), params)
    assert found[-1]["error_deg"] == pytest.approx(0.0, abs=1e-3)
    shifted = match.model_run(str(tmp_path / "off"), run_edges(30, 0.0), preset(0.0, 0.0, vp=1.261, vb=1.25),
                              params)
    assert shifted[-1]["error_deg"] == pytest.approx(-math.degrees(math.asin(0.011 / (A_S * G_P * R_P))), rel=0.01)


def test_preset_missing_v_b_fails(tmp_path):
    start = preset()
    del start["vb_v"]
    with pytest.raises(sim.SimulationError, match="vb_v"):
        match.model_run(str(tmp_path), run_edges(3), start, loop_params())


# FINAL OFFSET
def test_final_offset_is_model_less_run_over_the_last_edges():
    run = [40.0, 10.0, 3.0, 1.0, 0.5, 0.0, 0.0, 0.0, 0.0, 0.0]
    model_errors = [40.0, 12.0, 5.0, 2.0, 1.0, -1.0, -2.0, -3.0, -4.0, -5.0]
    assert match.final_offset(run, model_errors) == pytest.approx(-3.0)
    assert match.final_offset(model_errors, run) == pytest.approx(3.0)
    assert match.final_offset(run, model_errors, count=2) == pytest.approx(-4.5)


@pytest.mark.parametrize("run, found", [([1.0] * 4, [1.0] * 4), ([1.0] * 6, [1.0] * 5), ([1.0] * 6, [1.0] * 5 + ["x"])])
def test_final_offset_refuses_short_or_garbled_lists(run, found):
    with pytest.raises(sim.SimulationError):
        match.final_offset(run, found)


# SCALE FACTORS OF A RUN
def synthetic_run(scale_p, scale_i, count=81, ferr=0.4e6):
    params = realistic_params()
    start = preset(45.0, ferr, vp=1.255, vi=1.32, vb=1.255)
    found = sampled(params, start, count, scale_p=scale_p, scale_i=scale_i)
    edges = [{"edge": k, "time_s": 2e-9 + k * T_REF, "bank": k % 2, "error_deg": row["error_deg"]}
             for k, row in enumerate(found)]
    return edges, start, params


@pytest.mark.parametrize("scale_p, scale_i", [(0.8, 1.3), (1.3, 0.8), (1.0, 1.0)])
def test_fit_scales_recovers_known_factors_in_both_orders(scale_p, scale_i):
    edges, start, params = synthetic_run(scale_p, scale_i)
    fit = match.fit_scales(edges, start, params)
    assert fit["scale_p"] == pytest.approx(scale_p, rel=1e-4)
    assert fit["scale_i"] == pytest.approx(scale_i, rel=1e-4)
    assert fit["rms_deg"] < 1e-4
    assert fit["symbols"]["G_P"] == pytest.approx(82e-6 * scale_p, rel=1e-4)


def test_fit_scales_of_a_loop_at_half_and_twice_its_gains():
    """Factors of 2 either way are found, and the bandwidth they give moves with them."""
    low = match.fit_scales(*synthetic_run(0.5, 0.5))
    high = match.fit_scales(*synthetic_run(2.0, 2.0))
    assert (low["scale_p"], low["scale_i"]) == pytest.approx((0.5, 0.5), rel=1e-3)
    assert (high["scale_p"], high["scale_i"]) == pytest.approx((2.0, 2.0), rel=1e-3)
    assert linear_loop.figures(low["symbols"])["bw_hz"] < linear_loop.figures(high["symbols"])["bw_hz"]


def test_fit_scales_refuses_garbled_runs():
    edges, start, params = synthetic_run(1.0, 1.0)
    broken = [dict(row) for row in edges]
    broken[5]["error_deg"] = float("nan")
    with pytest.raises(sim.SimulationError):
        match.fit_scales(broken, start, params)
    with pytest.raises(sim.SimulationError, match="vb_v"):
        match.fit_scales(edges, {key: value for key, value in start.items() if key != "vb_v"}, params)
    with pytest.raises(sim.SimulationError, match="sampler_memory"):
        match.fit_scales(edges, start, {key: value for key, value in params.items() if key != "sampler_memory"})


def test_fit_scales_of_a_run_that_hides_the_integral_path_fails():
    """A run that starts in lock with no free-running error shows neither path."""
    params = realistic_params()
    start = preset(0.0, 0.0, vp=1.255, vi=1.32, vb=1.255)
    edges = [{"edge": k, "time_s": k * T_REF, "bank": k % 2, "error_deg": 0.0} for k in range(40)]
    with pytest.raises(sim.SimulationError):
        match.fit_scales(edges, start, params)
