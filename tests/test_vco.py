import math
import os
import sys
import types

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import sim  # noqa: E402
import vco  # noqa: E402

STEP = 3e-12
F_TANK = 6.4e9


def grid(stop):
    return [k * STEP for k in range(int(round(stop / STEP)) + 1)]


def tank(times, envelope):
    return [envelope(t) * math.sin(2 * math.pi * F_TANK * t) for t in times]


def write_pair(folder, times, difference, common=2.5):
    rows = []
    for t, d in zip(times, difference):
        values = (common + d / 2, common - d / 2, 0.1, 0.1)
        rows.append(" ".join("%.12e %.12e" % (t, v) for v in values))
    with open(os.path.join(folder, "pair.txt"), "w") as handle:
        handle.write("\n".join(rows) + "\n")


# PAIR VBC
def test_pair_vbc_takes_the_worse_device_in_both_orders():
    times = grid(2e-9)
    lower = [0.10 + 0.05 * math.sin(2 * math.pi * F_TANK * t) for t in times]
    higher = [0.12 + 0.05 * math.sin(2 * math.pi * F_TANK * t + math.pi) for t in times]
    value, device = vco.pair_vbc(times, lower, higher, 0.5e-9, 1.5e-9)
    assert value == pytest.approx(0.17, abs=1e-3)
    assert device == 2
    value, device = vco.pair_vbc(times, higher, lower, 0.5e-9, 1.5e-9)
    assert value == pytest.approx(0.17, abs=1e-3)
    assert device == 1


def test_pair_vbc_reads_only_its_window():
    times = grid(2e-9)
    first = [0.6 if t < 0.2e-9 else 0.1 for t in times]
    second = [0.05] * len(times)
    assert vco.pair_vbc(times, first, second, 0.5e-9, 1.5e-9) == (pytest.approx(0.1), 1)


def test_pair_vbc_fails_on_bad_input():
    times = grid(1e-9)
    values = [0.1] * len(times)
    with pytest.raises(sim.SimulationError):
        vco.pair_vbc(times, values, values[:-1], 0.0, 1e-9)
    with pytest.raises(sim.SimulationError):
        vco.pair_vbc(times, values, values, 2e-9, 3e-9)
    with pytest.raises(sim.SimulationError):
        vco.pair_vbc(times, values, [float("nan")] * len(times), 0.0, 1e-9)


# CYCLES AND SETTLING
def test_cycle_swings_of_a_known_sine():
    times = grid(2e-9)
    cycles = vco.cycle_swings(times, tank(times, lambda t: 0.5))
    assert len(cycles) == 11
    for start, stop, swing in cycles:
        assert stop - start == pytest.approx(1 / F_TANK, rel=1e-3)
        assert swing == pytest.approx(1.0, rel=0.01)


def test_cycle_swings_fail_without_oscillation():
    times = grid(2e-9)
    with pytest.raises(sim.SimulationError):
        vco.cycle_swings(times, [0.01] * len(times))


def cycles_of(swings):
    return [(k * 0.1e-9, (k + 1) * 0.1e-9, swing) for k, swing in enumerate(swings)]


def test_settle_time_from_below_and_from_above():
    assert vco.settle_time(cycles_of([0.5, 0.8, 0.96, 1.0, 1.0]), 1.0, 0.05) == pytest.approx(0.2e-9)
    assert vco.settle_time(cycles_of([1.3, 1.1, 1.04, 1.0, 1.0]), 1.0, 0.05) == pytest.approx(0.2e-9)
    assert vco.settle_time(cycles_of([0.97, 1.03, 1.0]), 1.0, 0.05) == 0.0


def test_settle_time_takes_the_last_excursion():
    assert vco.settle_time(cycles_of([1.0, 0.9, 1.0, 1.0, 1.1, 1.0]), 1.0, 0.05) == pytest.approx(0.5e-9)


def test_settle_time_fails_when_never_settled():
    with pytest.raises(sim.SimulationError):
        vco.settle_time(cycles_of([0.5, 0.7, 0.9]), 1.0, 0.05)
    with pytest.raises(sim.SimulationError):
        vco.settle_time(cycles_of([0.5, 0.7, 0.9]), 0.0, 0.05)


# GROWTH
def limited(rate, start, ceiling):
    return lambda t: ceiling * math.tanh(start * math.exp(rate * t) / ceiling)


@pytest.mark.parametrize("rate", [2.5e9, 5e9, 8e9])
def test_growth_rate_of_a_known_exponential(rate):
    times = grid(4e-9)
    values = tank(times, limited(rate, 2e-4, 0.5))
    assert vco.growth_rate(times, values) == pytest.approx(rate, rel=0.02)


def test_growth_rate_of_a_dying_tank_is_negative():
    times = grid(2e-9)
    values = tank(times, lambda t: 0.008 * math.exp(-2e9 * t))
    assert vco.growth_rate(times, values) == pytest.approx(-2e9, rel=0.02)


def test_growth_rate_needs_small_signal_points():
    times = grid(2e-9)
    with pytest.raises(sim.SimulationError):
        vco.growth_rate(times, tank(times, lambda t: 0.5))
    with pytest.raises(sim.SimulationError):
        vco.growth_rate(times, [0.001] * len(times))


# DECKS
def corner():
    return types.SimpleNamespace(name="typ", header="h.spice", netlist="c.spice", vdd=1.2, vddh=3.3)


def test_pair_deck_on_bgr_and_ldo_with_its_probe():
    text = vco.pair_deck(corner(), 3, 1.25, "sparse")
    lines = text.splitlines()
    assert "XBGR vddh 0 vdd vbg ibt ibd ibsi ibsq ib4 ib5 ibh1 ib7 bgr" in lines
    assert any(line.startswith("Xldo ") for line in lines)
    assert not [line for line in lines if line.startswith("I") and not line.startswith("IKICK ")]
    assert "wrdata pair.txt v(tp) v(tn) v(xvco.basep)-v(tp) v(xvco.basen)-v(tn)" in lines
    assert sum(line.startswith("IKICK ") for line in lines) == 1
    assert not any(line.startswith(".ic ") for line in lines)


def test_started_deck_holds_the_tank_and_drops_the_kick():
    text = vco.pair_deck(corner(), 3, 1.25, "sparse", tank=(2.49, 0.052), stop_ns=3.0)
    lines = text.splitlines()
    assert not any(line.startswith("IKICK ") for line in lines)
    assert ".ic v(tp)=2.51600 v(tn)=2.46400" in lines
    assert [line for line in lines if line.startswith(".tran ")] == [".tran 3.0p 3n 0 3.0p"]
    assert lines.index(".ic v(tp)=2.51600 v(tn)=2.46400") < lines.index(".tran 3.0p 3n 0 3.0p")


def test_start_figures_of_a_settled_and_a_dying_tank(tmp_path):
    times = grid(3e-9)
    write_pair(str(tmp_path), times, tank(times, lambda t: 0.5))
    figures = vco.start_figures(str(tmp_path), 3.0)
    assert figures["first"] == pytest.approx(1.0, rel=0.01)
    assert figures["last"] == pytest.approx(1.0, rel=0.01)
    assert figures["settle"] == 0.0
    write_pair(str(tmp_path), times, tank(times, lambda t: 0.5 * math.exp(-1e9 * t)))
    with pytest.raises(sim.SimulationError):
        vco.start_figures(str(tmp_path), 3.0)


def test_start_figures_fail_on_a_short_or_missing_record(tmp_path):
    times = grid(2e-9)
    write_pair(str(tmp_path), times, tank(times, lambda t: 0.5))
    with pytest.raises(sim.SimulationError):
        vco.start_figures(str(tmp_path), 3.0)
    with pytest.raises(sim.SimulationError):
        vco.start_figures(str(tmp_path / "none"), 3.0)
