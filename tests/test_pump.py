import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import pump  # noqa: E402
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
