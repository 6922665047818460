import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import settle  # noqa: E402
import sim  # noqa: E402

STEP = 2e-12


def chirp(frequency, stop, step=STEP):
    """Samples of sin(phase) whose frequency follows frequency(t), the phase summed step by step."""
    times, values, phase = [], [], 0.0
    for k in range(int(stop / step) + 1):
        t = k * step
        times.append(t)
        values.append(math.sin(phase))
        phase += 2 * math.pi * frequency(t + step / 2) * step
    return times, values


def settling(t, jump=20e6, tau=10e-9, at=5e-9):
    """6.4 GHz stepping up by jump at `at`, then falling back to it as exp(-t/tau)."""
    return 6.4e9 + (jump * math.exp(-(t - at) / tau) if t >= at else 0.0)


# FREQUENCY TRACK
def test_track_of_a_known_tone():
    times, values = chirp(lambda t: 6.4e9, 10e-9)
    track = settle.frequency_track(times, values, 0.5e-9, 10e-9)
    assert all(f == pytest.approx(6.4e9, abs=0.02e6) for _, f in track)
    assert track[1][0] - track[0][0] == pytest.approx(2 / 6.4e9, rel=1e-6)
    assert track[0][0] == pytest.approx(0.5e-9 + 6 / 6.4e9, abs=0.2e-9)


def test_track_follows_a_step_and_its_sign():
    times, values = chirp(lambda t: 6.4e9 + (10e6 if t > 10e-9 else -10e6), 20e-9)
    track = settle.frequency_track(times, values, 0.0, 20e-9)
    early = [f for t, f in track if t < 8e-9]
    late = [f for t, f in track if t > 12e-9]
    assert sum(early) / len(early) == pytest.approx(6.39e9, abs=0.05e6)
    assert sum(late) / len(late) == pytest.approx(6.41e9, abs=0.05e6)


def test_track_without_oscillation_or_odd_periods_fails():
    times = [k * STEP for k in range(5000)]
    with pytest.raises(sim.SimulationError):
        settle.frequency_track(times, [0.1] * len(times), 0.0, times[-1])
    tone_times, tone = chirp(lambda t: 6.4e9, 5e-9)
    with pytest.raises(sim.SimulationError):
        settle.frequency_track(tone_times, tone, 0.0, 5e-9, periods=11)
    with pytest.raises(sim.SimulationError):
        settle.frequency_track(tone_times, tone[:-1], 0.0, 5e-9)


# SETTLING
def test_settle_time_of_a_known_exponential():
    track = [(k * 0.1e-9, settling(k * 0.1e-9)) for k in range(2000)]
    final = settle.final_value(track, 20e-9, 0.1e6)
    assert final == pytest.approx(6.4e9, abs=1e3)
    one = settle.settle_time(track, 5e-9, final, 1e6)
    tight = settle.settle_time(track, 5e-9, final, 0.3e6)
    assert one == pytest.approx(10e-9 * math.log(20), abs=0.15e-9)
    assert tight == pytest.approx(10e-9 * math.log(20 / 0.3), abs=0.15e-9)


def test_settle_time_of_a_step_down_and_a_ring():
    down = [(k * 0.1e-9, 2 * 6.4e9 - settling(k * 0.1e-9)) for k in range(2000)]
    assert settle.settle_time(down, 5e-9, 6.4e9, 1e6) == pytest.approx(10e-9 * math.log(20), abs=0.15e-9)
    ring = [(k * 0.1e-9, 6.4e9 + (2e6 if 40e-9 < k * 0.1e-9 < 41e-9 else 0.0)) for k in range(2000)]
    assert settle.settle_time(ring, 5e-9, 6.4e9, 1e6) == pytest.approx(41e-9 - 5e-9, abs=0.01e-9)


def test_settle_time_fails_outside_at_the_end_or_with_no_point():
    track = [(k * 0.1e-9, settling(k * 0.1e-9, tau=100e-9)) for k in range(2000)]
    with pytest.raises(sim.SimulationError):
        settle.settle_time(track, 5e-9, 6.4e9, 0.3e6)
    with pytest.raises(sim.SimulationError):
        settle.settle_time(track, 300e-9, 6.4e9, 0.3e6)


def test_final_value_of_a_drifting_tail_fails():
    track = [(k * 0.1e-9, settling(k * 0.1e-9, tau=100e-9)) for k in range(2000)]
    with pytest.raises(sim.SimulationError):
        settle.final_value(track, 20e-9, 0.1e6)
    with pytest.raises(sim.SimulationError):
        settle.final_value(track[:3], 20e-9, 0.1e6)
    with pytest.raises(sim.SimulationError):
        settle.final_value([], 20e-9, 0.1e6)


def test_first_within_and_never():
    track = [(k * 0.1e-9, settling(k * 0.1e-9)) for k in range(2000)]
    assert settle.first_within(track, 5e-9, 6.4e9, 1e6) == pytest.approx(10e-9 * math.log(20), abs=0.15e-9)
    with pytest.raises(sim.SimulationError):
        settle.first_within(track[:60], 5e-9, 6.4e9, 1e6)


def test_window_swing_and_a_short_window():
    times, values = chirp(lambda t: 6.4e9, 10e-9)
    scaled = [v * (0.5 if t < 5e-9 else 1.0) for t, v in zip(times, values)]
    track = settle.frequency_track(times, scaled, 0.0, 10e-9)
    swings = settle.window_swing(times, scaled, track)
    assert swings[0][1] == pytest.approx(1.0, abs=0.01)
    assert swings[-1][1] == pytest.approx(2.0, abs=0.01)
    with pytest.raises(sim.SimulationError):
        settle.window_swing(times[::200], scaled[::200], track)


def test_window_means_drop_the_ripple():
    times, values = chirp(lambda t: 6.4e9, 10e-9)
    level = [1.25 + (0.002 if t > 5e-9 else 0.0) + 0.05 * v for t, v in zip(times, values)]
    track = settle.frequency_track(times, values, 0.0, 10e-9)
    means = settle.window_means(times, level, track)
    assert means[0][1] == pytest.approx(1.25, abs=2e-5)
    assert means[-1][1] == pytest.approx(1.252, abs=2e-5)
    with pytest.raises(sim.SimulationError):
        settle.window_means(times[:1000], level[:1000], track)


def test_farthest_after_keeps_the_sign():
    times = [0.0, 1.0, 2.0, 3.0]
    assert settle.farthest_after(times, [0.0, 5.0, -3.0, 1.0], 0.0, 0.5) == 5.0
    assert settle.farthest_after(times, [0.0, -5.0, 3.0, 1.0], 0.0, 0.5) == -5.0
    assert settle.farthest_after(times, [9.0, 1.0, 2.0, 1.0], 0.0, 0.5) == 2.0
    with pytest.raises(sim.SimulationError):
        settle.farthest_after(times, [0.0] * 4, 0.0, 3.0)


def test_sample_at_interpolates_and_fails_outside():
    assert settle.sample_at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], [0.5, 1.5]) == pytest.approx([5.0, 20.0])
    with pytest.raises(sim.SimulationError):
        settle.sample_at([0.0, 1.0], [0.0, 1.0], [1.5])


# PRESET
def preset(start, target=1.25, tau=200e-9, at=10e-9, stop=4e-6, step=1e-9):
    times = [k * step for k in range(int(stop / step) + 1)]
    values = [start if t < at else target + (start - target) * math.exp(-(t - at) / tau) for t in times]
    return times, values


def test_time_constant_of_a_disturbed_node_that_starts_inside():
    times, values = preset(1.25)
    kicked = [v - (0.1 * math.exp(-(t - 20e-9) / 300e-9) if t >= 20e-9 else 0.0) for t, v in zip(times, values)]
    assert settle.time_constant(times, kicked, 1.25, 30e-3, 3e-3, 10e-9) == pytest.approx(300e-9, rel=1e-2)


def test_leaves_band_and_time_constant_from_either_rail():
    for start in (0.0, 2.5):
        times, values = preset(start)
        assert settle.leaves_band(times, values, 1.25, 10e-3, 10e-9) == pytest.approx(
            200e-9 * math.log(1.25 / 10e-3), rel=2e-3)
        assert settle.leaves_band(times, values, 1.25, 2e-3, 10e-9) == pytest.approx(
            200e-9 * math.log(1.25 / 2e-3), rel=2e-3)
        assert settle.time_constant(times, values, 1.25, 30e-3, 3e-3, 10e-9) == pytest.approx(200e-9, rel=1e-2)


def test_leaves_band_already_inside_is_zero():
    times, values = preset(1.251)
    assert settle.leaves_band(times, values, 1.25, 2e-3, 10e-9) == 0.0


def test_preset_not_settled_or_bad_levels_fails():
    times, values = preset(0.0, tau=2e-6)
    with pytest.raises(sim.SimulationError):
        settle.leaves_band(times, values, 1.25, 2e-3, 10e-9)
    times, values = preset(0.0)
    with pytest.raises(sim.SimulationError):
        settle.time_constant(times, values, 1.25, 3e-3, 30e-3, 10e-9)
    with pytest.raises(sim.SimulationError):
        settle.time_constant(times, values, 1.25, 1.5, 0.5, 10e-9)


# RECORD
def step_outcome(start, end, settle_ns, swing_ns, vi_mv):
    outcome = {"start": start, "end": end, "f_before": 6.29e9, "f_final": 6.49e9, "first_1mhz": 7e-9,
               "tail_tau": 1e-9, "vi_peak": vi_mv * 1e-3, "swing": 1.1, "swing_settle": swing_ns * 1e-9}
    outcome[settle.TOLERANCES_HZ[0]] = (settle_ns - 1) * 1e-9
    outcome[settle.TOLERANCES_HZ[1]] = settle_ns * 1e-9
    return outcome


def test_set_by_each_cause():
    assert settle.set_by(step_outcome(4, 2, 8.7, 8.1, -0.4)) == "bank switch"
    assert settle.set_by(step_outcome(4, 2, 8.7, 9.0, -0.4)) == "swing"
    assert settle.set_by(step_outcome(4, 2, 8.7, 8.1, -1.5)) == "VI"
    assert settle.switched(3, 4) == 3 and settle.switched(4, 6) == 1
    with pytest.raises(sim.SimulationError):
        settle.code_bits(8)


def test_record_keeps_each_corner_once(tmp_path):
    pre = {"label": "0 V", "vc_start": 0.0, "vi_start": 0.0, "v_b": 1.25, "vb_excursion": -1.1,
           "offsets": [(-0.27, -0.25), (-0.10, -0.09)]}
    for name in ("vc", "vi"):
        for key in settle.TOLERANCES_V + ("tau",):
            pre[(name, key)] = 1e-6
    path = str(tmp_path / "record.md")
    for corner in ("ss", "typ", "ss"):
        section = settle.render_section(corner, "0" * 40, [], os.path.join(settle.sim.ROOT, "build"), 400.0,
                                        [step_outcome(4, 2, 8.7, 8.1, -0.4)], [pre])
        settle.record.write_section(path, corner, section, settle.NOTE)
    text = open(path).read()
    assert text.startswith("Generated by bench/settle.py")
    head, sections = settle.record.split_sections(text)
    assert list(sections) == ["typ", "ss"]
    assert sum(line.startswith("| 4 to 2 |") for line in text.splitlines()) == 2
    assert sum(line.endswith("| -270.0, -250.0 | -100.0, -90.0 |") for line in text.splitlines()) == 2


def test_reflow_keeps_headings_bullets_and_units():
    text = settle.reflow("# Head line\n\n" + "x" * 112 + " 12 ns long\n\nLead:\n- one " + "y " * 60 + "\n- two")
    lines = text.splitlines()
    assert lines[0] == "# Head line"
    assert all(len(line) <= 116 for line in lines)
    assert not any(line.endswith(" 12") for line in lines)
    assert "Lead:" in lines and "- two" in lines
    assert any(line.startswith("  y") for line in lines)


class Corner:
    name = "typ"
    vdd = 1.2
    vddh = 3.3
    header = "header.spice"
    netlist = "cells.spice"


def test_pre_deck_biases_fllpump_from_bgr():
    lines = settle.pre_deck(Corner(), None, 0.5, None, "sparse").splitlines()
    assert "XBGR vddh 0 vdd vbg ib0 ib1 ib2 ib3 ib4 ibf ib6 ib7 bgr" in lines
    assert "XFLL vreg vdd 0 up dn en_fll vi ibf fllpump" in lines and "VDD vdd 0 1.2" in lines
    assert not [line for line in lines if line.startswith("I")]


def test_step_deck_feeds_the_tank_and_its_loads_from_one_bgr():
    lines = settle.step_deck(Corner(), 4, 2, "sparse").splitlines()
    assert [line for line in lines if line.startswith("XBGR ")] == [
        "XBGR vddh 0 vdd vbg ibt ibd ibsi ibsq ib4 ib5 ibh1 ibh2 bgr"]
    assert "XDIVH2 vregl 0 h1p h1n h2p h2n enh ibh2 div2h" in lines
    assert not [line for line in lines if line.startswith("I") and not line.startswith("IKICK ")]
