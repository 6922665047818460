import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import divchain  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
import tap  # noqa: E402
import vco  # noqa: E402


def square(period, high_share, stop, step, delay=0.0, low=0.0, high=1.0):
    times = [k * step for k in range(int(stop / step) + 1)]
    values = [high if ((t - delay) % period) < high_share * period else low for t in times]
    return times, values


def test_vco_overlap_known_ranges_and_a_gap():
    ranges = {band: (6.0e9 + 100e6 * (7 - band), 6.16e9 + 100e6 * (7 - band)) for band in range(8)}
    pairs = vco.overlaps(ranges)
    assert [p for p, _ in pairs] == pytest.approx([60.0] * 7)
    assert [s for _, s in pairs] == pytest.approx([100e6] * 7)
    ranges[3] = (ranges[3][0] - 100e6, ranges[3][1] - 150e6)
    worst = min(p for p, _ in vco.overlaps(ranges))
    assert worst < 0


def test_vco_interpolation_both_slopes_and_outside():
    assert vco.interpolate_crossing([0.5, 1.0, 1.5], [6.2e9, 6.4e9, 6.6e9], 6.5e9) == pytest.approx(1.25)
    assert vco.interpolate_crossing([0.5, 1.0, 1.5], [6.6e9, 6.4e9, 6.2e9], 6.5e9) == pytest.approx(0.75)
    assert vco.interpolate_crossing([0.5, 1.0], [6.2e9, 6.3e9], 6.4e9) is None


def test_vco_crossing_frequency_and_no_oscillation():
    times = [k * 1e-12 for k in range(4000)]
    values = [math.sin(2 * math.pi * 6.4e9 * t + 0.3) for t in times]
    assert vco.crossing_frequency(times, values, 1e-9) == pytest.approx(6.4e9, rel=1e-5)
    with pytest.raises(sim.SimulationError):
        vco.crossing_frequency(times, [0.01] * len(times), 0.0)


def test_tap_spacing_known_quarter_and_swapped():
    times = [k * 0.5e-12 for k in range(8000)]
    i_wave = [math.sin(2 * math.pi * 3.2e9 * t) for t in times]
    q_wave = [math.sin(2 * math.pi * 3.2e9 * t - math.radians(92.0)) for t in times]
    i_rising, _ = tap.crossings(times, i_wave)
    q_rising, q_falling = tap.crossings(times, q_wave)
    assert tap.spacing_error(i_rising, sorted(q_rising + q_falling)) == pytest.approx(2.0, abs=0.05)
    q_lead = [math.sin(2 * math.pi * 3.2e9 * t + math.radians(88.0)) for t in times]
    lead_rising, lead_falling = tap.crossings(times, q_lead)
    assert tap.spacing_error(i_rising, sorted(lead_rising + lead_falling)) == pytest.approx(2.0, abs=0.05)


def test_duty_known_answer_and_missing_edge():
    times, values = square(1e-9, 0.48, 10e-9, 1e-12, delay=0.1e-9)
    rising = measure.crossings(times, values, 0.5, True)
    falling = measure.crossings(times, values, 0.5, False)
    assert measure.duty(rising, falling) == pytest.approx(48.0, abs=0.2)
    assert measure.duty(falling, rising) == pytest.approx(52.0, abs=0.2)
    with pytest.raises(sim.SimulationError):
        measure.duty(rising, [])


def test_divchain_count_exact_and_one_missing():
    times, values = square(5e-9, 0.5, 100e-9, 10e-12, delay=1e-9, low=0.0, high=1.2)
    edges = divchain.rising_edges(times, values, 0.3, 0.9)
    assert divchain.count_error(edges, 5e-9, 60e-9, 10e-9) == 0
    missing = edges[:5] + edges[6:]
    assert divchain.count_error(missing, 5e-9, 60e-9, 10e-9) == 1
    doubled = sorted(edges + [edges[4] + 2.5e-9])
    assert divchain.count_error(doubled, 5e-9, 60e-9, 10e-9) == 1
    with pytest.raises(sim.SimulationError):
        divchain.count_error(edges, 5e-9, 60e-9, 200e-9)


def test_divchain_duty_with_hysteresis():
    times, values = square(1.25e-9, 0.55, 20e-9, 2e-12, low=0.0, high=1.2)
    assert divchain.duty(times, values, 0.3, 0.9) == pytest.approx(55.0, abs=0.3)


def test_logic_score_known_garbled_and_missing():
    import logic
    assert logic.read_score("x\nreset_unknowns = 2\n44 passed, 1 failed\n") == (2, 44, 1)
    with pytest.raises(sim.SimulationError):
        logic.read_score("reset_unknowns = 0\n45 passed\n")
    with pytest.raises(sim.SimulationError):
        logic.read_score("45 passed, 0 failed\n")
    with pytest.raises(sim.SimulationError):
        logic.read_score("")
