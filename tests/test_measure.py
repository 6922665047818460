import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import measure  # noqa: E402
import sim  # noqa: E402


def sine(frequency, phase_deg, stop, step):
    times = [k * step for k in range(int(stop / step) + 1)]
    values = [math.sin(2 * math.pi * frequency * t + math.radians(phase_deg)) for t in times]
    return times, values


def test_crossings_of_a_known_sine():
    times, values = sine(6.4e9, 0.0, 2e-9, 1e-12)
    rising = measure.crossings(times, values, rising=True)
    falling = measure.crossings(times, values, rising=False)
    assert rising[1] - rising[0] == pytest.approx(1 / 6.4e9, rel=1e-6)
    assert falling[0] == pytest.approx(0.5 / 6.4e9, abs=1e-15)


def test_sampled_phase_known_offset_and_swapped_edge():
    times, values = sine(6.4e9, 0.0, 12e-9, 0.5e-12)
    rising = measure.crossings(times, values, rising=True)
    falling = measure.crossings(times, values, rising=False)
    instants = [(10 + 0.125) / 6.4e9 + k * 5e-9 for k in range(2)]
    assert measure.sampled_phase(rising, instants) == pytest.approx([45.0, 45.0], abs=0.05)
    assert measure.sampled_phase(falling, instants) == pytest.approx([225.0, 225.0], abs=0.05)


def test_sampled_phase_outside_the_waveform_fails():
    with pytest.raises(sim.SimulationError):
        measure.sampled_phase([1e-9, 2e-9], [5e-9])


def test_phase_errors_and_slips():
    no_slip = [45.0, 30.0, 15.0, 5.0, 0.0, 0.0]
    errors, lock_point = measure.phase_errors(no_slip, 2)
    assert lock_point == 0.0
    assert measure.cycle_slips(errors) == 0
    one_slip = [200.0, 280.0, 350.0, 20.0, 60.0, 60.0]
    errors, _ = measure.phase_errors(one_slip, 2)
    assert errors[0] == pytest.approx(-220.0)
    assert measure.cycle_slips(errors) == 1
    backwards = [-100.0, -170.0, 120.0, 60.0, 60.0]
    errors, _ = measure.phase_errors([p % 360 for p in backwards], 2)
    assert measure.cycle_slips(errors) == 1


def test_mean_frequency_catches_a_factor_of_two():
    times, values = sine(6.4e9, 10.0, 20e-9, 1e-12)
    rising = measure.crossings(times, values)
    assert measure.mean_frequency(rising, 5e-9, 15e-9) == pytest.approx(6.4e9, rel=1e-6)
    times, values = sine(3.2e9, 10.0, 20e-9, 1e-12)
    rising = measure.crossings(times, values)
    assert measure.mean_frequency(rising, 5e-9, 15e-9) == pytest.approx(3.2e9, rel=1e-6)


def test_average_known_answer_and_bad_window():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]
    assert measure.average(times, values, 0.0, 3.0) == pytest.approx(4.0 / 3.0)
    assert measure.average(times, values, 1.0, 2.0) == pytest.approx(2.0)
    with pytest.raises(sim.SimulationError):
        measure.average(times, values, 2.0, 4.0)


def test_read_columns_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    columns = sim.read_columns(str(good), 2)
    assert columns == [[0.0, 1e-9], [1.0, 3.0], [2.0, 4.0]]
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0\n")
    with pytest.raises(sim.SimulationError):
        sim.read_columns(str(bad), 2)
    with pytest.raises(sim.SimulationError):
        sim.read_columns(str(tmp_path / "absent.txt"), 2)
    text = tmp_path / "text.txt"
    text.write_text("0 x 0 2\n")
    with pytest.raises(ValueError):
        sim.read_columns(str(text), 2)


def decaying_sine(amplitude, time_constant, stop, step):
    times = [k * step for k in range(int(stop / step) + 1)]
    values = [amplitude * math.exp(-t / time_constant) * math.sin(2 * math.pi * 6.4e9 * t) for t in times]
    return times, values


def test_steady_swing_healthy_sine_known_answer():
    times, values = sine(6.4e9, 10.0, 3e-9, 3e-12)
    scaled = [0.45 * v for v in values]
    assert measure.steady_swing(times, scaled, 1e-9, 2.5e-9, 0.4, 0.02) == pytest.approx(0.9, rel=0.01)
    growing = decaying_sine(0.45, -20e-9, 3e-9, 3e-12)
    assert measure.steady_swing(*growing, 1e-9, 2.5e-9, 0.4, 0.02) > 0.9


def test_cycle_swing_known_sine_and_square():
    times, values = sine(3.2e9, 30.0, 6e-9, 1e-12)
    line = [2.5 - 0.15 + 0.15 * v for v in values]
    assert measure.cycle_swing(times, line, 1e-9, 1 / 3.2e9, 16) == pytest.approx(0.30, rel=0.002)
    halved = [2.5 - 0.075 + 0.075 * v for v in values]
    assert measure.cycle_swing(times, halved, 1e-9, 1 / 3.2e9, 16) == pytest.approx(0.15, rel=0.002)
    period = 1 / 3.2e9
    step = 1e-12
    grid = [k * step for k in range(6000)]
    square = [2.5 if (t % period) < 0.5 * period else 2.2 for t in grid]
    assert measure.cycle_swing(grid, square, 0.5e-9, period, 12) == pytest.approx(0.3, abs=1e-9)


def test_cycle_swing_is_the_mean_of_each_cycle():
    period, step = 1e-9, 1e-12
    times = [k * step for k in range(4001)]
    # Two cycles of 0.2 V pp, then two of 0.4 V pp: the mean is 0.3 V, the largest 0.4 V.
    values = [(0.1 if t < 2e-9 else 0.2) * math.sin(2 * math.pi * t / period) for t in times]
    assert measure.cycle_swing(times, values, 0.0, period, 4) == pytest.approx(0.3, rel=0.002)
    assert measure.cycle_swing(times, values, 2e-9, period, 2) == pytest.approx(0.4, rel=0.002)


def test_cycle_swing_short_or_garbled_run_fails():
    times, values = sine(3.2e9, 0.0, 3e-9, 1e-12)
    with pytest.raises(sim.SimulationError):
        measure.cycle_swing(times, values, 1e-9, 1 / 3.2e9, 16)
    with pytest.raises(sim.SimulationError):
        measure.cycle_swing(times, values[:-1], 0.0, 1 / 3.2e9, 4)
    with pytest.raises(sim.SimulationError):
        measure.cycle_swing(times, values[:100] + [float("nan")] + values[101:], 0.0, 1 / 3.2e9, 4)
    with pytest.raises(sim.SimulationError):
        measure.cycle_swing(times, values, 0.0, 1 / 3.2e9, 0)
    coarse = times[::200], values[::200]
    with pytest.raises(sim.SimulationError):
        measure.cycle_swing(*coarse, 0.0, 1 / 3.2e9, 4)


def test_steady_swing_small_sine_fails():
    times, values = sine(6.4e9, 10.0, 3e-9, 3e-12)
    with pytest.raises(sim.SimulationError):
        measure.steady_swing(times, [0.5e-3 * v for v in values], 1e-9, 2.5e-9, 0.4, 0.02)
    with pytest.raises(sim.SimulationError):
        measure.steady_swing(times, [0.15 * v for v in values], 1e-9, 2.5e-9, 0.4, 0.02)


def test_steady_swing_decaying_sine_fails():
    times, values = decaying_sine(0.6, 20e-9, 3e-9, 3e-12)
    with pytest.raises(sim.SimulationError):
        measure.steady_swing(times, values, 1e-9, 2.5e-9, 0.4, 0.02)
    slow = decaying_sine(0.6, 200e-9, 3e-9, 3e-12)
    assert measure.steady_swing(*slow, 1e-9, 2.5e-9, 0.4, 0.02) == pytest.approx(1.2, rel=0.02)


def test_steady_swing_empty_input_fails():
    with pytest.raises(sim.SimulationError):
        measure.steady_swing([], [], 1e-9, 2.5e-9, 0.4, 0.02)
    times, values = sine(6.4e9, 10.0, 3e-9, 3e-12)
    with pytest.raises(sim.SimulationError):
        measure.steady_swing(times, values, 4e-9, 5.5e-9, 0.4, 0.02)


def test_supply_power_known_answer_and_reversed_currents():
    drawn = [(3.3, -13.5e-3), (1.2, -0.55e-3)]
    assert measure.supply_power(drawn) == pytest.approx(3.3 * 13.5e-3 + 1.2 * 0.55e-3)
    with pytest.raises(sim.SimulationError):
        measure.supply_power([(volts, -current) for volts, current in drawn])
    with pytest.raises(sim.SimulationError):
        measure.supply_power([])
    with pytest.raises(sim.SimulationError):
        measure.supply_power([(3.3, float("nan"))])


def test_log_failures_accepts_only_a_fallback_that_succeeded():
    stepping = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
    assert sim.log_failures(stepping + "Note: Transient op finished successfully\n") == []
    assert sim.log_failures(stepping) == ["gmin stepping failed", "source stepping failed"]
    failed = stepping + "Note: Transient op finished successfully\nError: Transient op failed, timestep too small\n"
    assert sim.log_failures(failed) == ["timestep too small"]
    assert sim.log_failures("doAnalyses: TRAN: Timestep too small\n") == ["timestep too small", "doanalyses"]


def test_log_failures_accept_the_pause_of_a_stop_condition_only():
    stopped = "17: condition met: stop  when v(flag) > 0.6\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
    assert sim.log_failures(stopped) == []
    assert sim.log_failures("doAnalyses: pause requested\n") == ["doanalyses"]
    timestep = "doAnalyses: TRAN: Timestep too small\n"
    assert sim.log_failures(stopped + timestep) == ["timestep too small", "doanalyses"]


def test_crossings_short_unequal_or_garbled_input_fails():
    with pytest.raises(sim.SimulationError):
        measure.crossings([0.0], [1.0])
    with pytest.raises(sim.SimulationError):
        measure.crossings([0.0, 1.0, 2.0], [-1.0, 1.0])
    with pytest.raises(sim.SimulationError):
        measure.crossings([0.0, 1.0, 2.0], [-1.0, float("nan"), 1.0])


def test_sampled_phase_too_few_crossings_or_late_instant_fails():
    with pytest.raises(sim.SimulationError):
        measure.sampled_phase([1e-9], [1.5e-9])
    with pytest.raises(sim.SimulationError):
        measure.sampled_phase([1e-9, 2e-9, 3e-9], [3.5e-9])
    with pytest.raises(sim.SimulationError):
        measure.sampled_phase([1e-9, 2e-9, 3e-9], [0.5e-9])


def test_unwrap_phase_errors_and_slips_empty_or_bad_count_fail():
    with pytest.raises(sim.SimulationError):
        measure.unwrap_degrees([])
    with pytest.raises(sim.SimulationError):
        measure.phase_errors([10.0, 20.0], 0)
    with pytest.raises(sim.SimulationError):
        measure.phase_errors([10.0, 20.0], 3)
    with pytest.raises(sim.SimulationError):
        measure.cycle_slips([])


def test_mean_frequency_too_few_crossings_fails():
    with pytest.raises(sim.SimulationError):
        measure.mean_frequency([1e-9, 2e-9, 3e-9], 1.5e-9, 2.5e-9)


def test_average_empty_or_early_window_fails():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]
    with pytest.raises(sim.SimulationError):
        measure.average(times, values, 2.0, 2.0)
    with pytest.raises(sim.SimulationError):
        measure.average(times, values, -1.0, 2.0)


def test_duty_two_falling_crossings_or_one_period_fails():
    with pytest.raises(sim.SimulationError):
        measure.duty([0.0, 1.0, 2.0], [0.3, 0.6, 1.5])
    with pytest.raises(sim.SimulationError):
        measure.duty([0.0], [0.5])


def test_farthest_picks_the_worst_in_both_orders_with_its_sign():
    assert measure.farthest([0.5, -2.0, 1.5]) == -2.0
    assert measure.farthest([1.5, -2.0, 0.5]) == -2.0
    assert measure.farthest([-0.5, 2.0, -1.5]) == 2.0
    assert measure.farthest([2.0, -0.5, -1.5]) == 2.0
    assert measure.farthest([49.0, 51.5], 50.0) == 51.5
    assert measure.farthest([51.5, 49.0], 50.0) == 51.5
    assert measure.farthest([48.5, 51.0], 50.0) == 48.5
    assert measure.farthest([51.0, 48.5], 50.0) == 48.5


def test_farthest_empty_or_garbled_fails():
    with pytest.raises(sim.SimulationError):
        measure.farthest([])
    with pytest.raises(sim.SimulationError):
        measure.farthest([1.0, float("nan")])
