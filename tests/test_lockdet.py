import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import detector  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

NS = 1e-9


def test_window_counts_at_the_threshold_beat():
    counts = [c for _, c in measure.window_counts([30 * NS], 100 * NS, 1570 * NS, 1 * NS, 0.5 * NS)]
    assert min(counts) == 15
    assert max(counts) == 16
    assert len(counts) == 200
    assert counts.count(15) == 62


def test_window_counts_catch_a_factor_of_two():
    counts = [c for _, c in measure.window_counts([30 * NS], 50 * NS, 1570 * NS, 1 * NS, 0.5 * NS)]
    assert (min(counts), max(counts)) == (31, 32)
    counts = [c for _, c in measure.window_counts([10 * NS, 60 * NS], 100 * NS, 1570 * NS, 1 * NS, 0.5 * NS)]
    assert (min(counts), max(counts)) == (31, 32)


def test_window_counts_guard_misses_an_edge_at_release():
    found = dict(measure.window_counts([30 * NS], 100 * NS, 1600 * NS, 1 * NS, 0.5 * NS))
    assert found[28.5 * NS] == 16
    assert found[29 * NS] == 15
    assert found[29.5 * NS] == 15
    assert found[30 * NS] == 16


def test_window_counts_order_of_offsets_does_not_matter():
    one = measure.window_counts([10 * NS, 70 * NS], 100 * NS, 1570 * NS, 1 * NS, 1 * NS)
    other = measure.window_counts([70 * NS, 10 * NS], 100 * NS, 1570 * NS, 1 * NS, 1 * NS)
    assert one == other


def test_window_counts_of_a_quiet_train_are_zero():
    assert {c for _, c in measure.window_counts([], 10 * NS, 1600 * NS, 1 * NS, 1 * NS)} == {0}


def test_window_counts_garbled_input_fails():
    with pytest.raises(sim.SimulationError):
        measure.window_counts([120 * NS], 100 * NS, 1570 * NS, 1 * NS, 1 * NS)
    with pytest.raises(sim.SimulationError):
        measure.window_counts([-1 * NS], 100 * NS, 1570 * NS, 1 * NS, 1 * NS)
    with pytest.raises(sim.SimulationError):
        measure.window_counts([30 * NS], 0.0, 1570 * NS, 1 * NS, 1 * NS)
    with pytest.raises(sim.SimulationError):
        measure.window_counts([30 * NS], 100 * NS, 1 * NS, 1 * NS, 1 * NS)


def train(period, offsets, periods, start=0.0, moved=None):
    edges = [start + k * period + o for k in range(periods) for o in offsets]
    if moved is not None:
        edges[moved] += 3 * NS
    return edges


def test_train_offsets_known_train():
    edges = train(50 * NS, [12 * NS], 16, start=20 * NS)
    assert measure.train_offsets(edges, 20 * NS, 50 * NS, 16, 1 * NS) == pytest.approx([12 * NS])
    edges = train(100 * NS, [12 * NS, 13.5 * NS], 3)
    assert measure.train_offsets(edges, 0.0, 100 * NS, 3, 1 * NS) == pytest.approx([12 * NS, 13.5 * NS])


def test_train_offsets_moved_missing_or_extra_edge_fails():
    with pytest.raises(sim.SimulationError):
        measure.train_offsets(train(50 * NS, [12 * NS], 16, moved=7), 0.0, 50 * NS, 16, 1 * NS)
    edges = train(50 * NS, [12 * NS], 16)
    with pytest.raises(sim.SimulationError):
        measure.train_offsets(edges[:5] + edges[6:], 0.0, 50 * NS, 16, 1 * NS)
    with pytest.raises(sim.SimulationError):
        measure.train_offsets(sorted(edges + [333 * NS]), 0.0, 50 * NS, 16, 1 * NS)
    with pytest.raises(sim.SimulationError):
        measure.train_offsets(edges, 0.0, 50 * NS, 0, 1 * NS)


def test_settled_change_known_and_moving():
    assert measure.settled_change([0.040, 0.060], [0.0404, 0.0598], 1e-3) == pytest.approx(0.4e-3)
    assert measure.settled_change([0.0598, 0.0404], [0.060, 0.040], 1e-3) == pytest.approx(0.4e-3)
    with pytest.raises(sim.SimulationError):
        measure.settled_change([0.040, 0.060], [0.042, 0.060], 1e-3)
    with pytest.raises(sim.SimulationError):
        measure.settled_change([0.040, 0.060], [0.040], 1e-3)
    with pytest.raises(sim.SimulationError):
        measure.settled_change([], [], 1e-3)


def test_carried_share_known_sign_and_small_kick():
    assert measure.carried_share(0.010, 0.060, -0.005, 0.005, 0.01) == pytest.approx(0.2)
    assert measure.carried_share(0.010, -0.040, -0.005, -0.015, 0.01) == pytest.approx(0.2)
    assert measure.carried_share(0.010, 0.060, -0.005, -0.015, 0.01) == pytest.approx(-0.2)
    with pytest.raises(sim.SimulationError):
        measure.carried_share(0.010, 0.012, -0.005, 0.005, 0.01)


def test_quiet_window_toggles_known_cases():
    assert measure.quiet_window_toggles([], [], 20 * NS, 60 * NS, 1600 * NS, 10 * NS) == 0
    assert measure.quiet_window_toggles([5 * NS, 40 * NS], [], 20 * NS, 60 * NS, 1600 * NS, 10 * NS) == 1
    assert measure.quiet_window_toggles([75 * NS], [], 20 * NS, 60 * NS, 1600 * NS, 10 * NS) == 1 + 154
    assert measure.quiet_window_toggles([], [30 * NS], 20 * NS, 60 * NS, 1600 * NS, 10 * NS) == 1
    assert measure.quiet_window_toggles([90 * NS], [90 * NS], 20 * NS, 60 * NS, 1600 * NS, 10 * NS) == 0


def test_quiet_window_toggles_bad_spans_fail():
    with pytest.raises(sim.SimulationError):
        measure.quiet_window_toggles([], [], 20 * NS, 5 * NS, 1600 * NS, 10 * NS)
    with pytest.raises(sim.SimulationError):
        measure.quiet_window_toggles([], [], 20 * NS, 60 * NS, 50 * NS, 10 * NS)


def test_deck_cpu_reads_each_log_and_fails_without_it(tmp_path):
    import types
    import lockdet
    logs = (("one", "Total analysis time (seconds) = 12.5\n"), ("two", "Total analysis time (seconds) = 30\n"),
            ("bad", "Total elapsed time (seconds) = 9\n"))
    for name, line in logs:
        (tmp_path / name).mkdir()
        (tmp_path / name / "ngspice.log").write_text("Circuit: x\n" + line)
    corner = types.SimpleNamespace(folder=str(tmp_path))
    assert detector.deck_cpu(corner, ["one", "two"]) == pytest.approx(42.5)
    with pytest.raises(sim.SimulationError):
        detector.deck_cpu(corner, ["one", "bad"])


def test_step_slope_known_fall_and_wrong_side():
    import lockdet
    assert lockdet.step_slope([0.002, -0.002], [-0.017, -0.021], 0.1) == pytest.approx(0.19)
    assert lockdet.step_slope([-0.002, 0.002], [-0.021, -0.017], 0.1) == pytest.approx(0.19)
    with pytest.raises(sim.SimulationError):
        lockdet.step_slope([0.002, -0.002], [0.021, 0.017], 0.1)
    with pytest.raises(sim.SimulationError):
        lockdet.step_slope([0.002, -0.002], [0.001, -0.003], 0.1)
    with pytest.raises(sim.SimulationError):
        lockdet.step_slope([0.002, -0.002], [-0.017], 0.1)
    with pytest.raises(sim.SimulationError):
        lockdet.step_slope([], [], 0.1)


def test_lock_residual_known_and_beyond_tolerance():
    import lockdet
    assert lockdet.lock_residual([0.0102, -0.0098], 0.2, 0.01) == pytest.approx(0.001)
    assert lockdet.lock_residual([-0.0098, 0.0102], 0.2, 0.01) == pytest.approx(0.001)
    assert lockdet.lock_residual([-0.0102, 0.0098], 0.2, 0.01) == pytest.approx(-0.001)
    with pytest.raises(sim.SimulationError):
        lockdet.lock_residual([0.004, 0.004], 0.2, 0.01)
    with pytest.raises(sim.SimulationError):
        lockdet.lock_residual([], 0.2, 0.01)
    with pytest.raises(sim.SimulationError):
        lockdet.lock_residual([0.0, 0.0], 0.0, 0.01)


def test_sweep_schedule_runs_every_beat_over_a_whole_period_in_order():
    import lockdet
    segments, corners = lockdet.sweep_schedule(0.5)
    assert [segment["name"] for segment in segments] == ["8p3", "10", "12p5", "20"]
    for segment in segments:
        assert segment["count"] == segment["samples"] == round(lockdet.F_REF / segment["beat"])
        assert segment["stop"] - segment["begin"] == pytest.approx(segment["samples"] * lockdet.T_REF)
    for before, after in zip(segments, segments[1:]):
        assert after["begin"] >= before["stop"] + lockdet.SETTLE_SAMPLES * lockdet.T_REF - 1e-15
    times = [time for time, _ in corners]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert segments[0]["begin"] > lockdet.START_SETTLE


def test_lock_schedule_kicks_a_bank_a_edge_after_the_quiet_stretch():
    import lockdet
    end, kick, step, stop = lockdet.lock_schedule()
    assert end == pytest.approx(lockdet.LOCK_RELEASE + lockdet.QUIET_SPAN)
    assert end + 2 * NS < kick <= end + 2 * NS + lockdet.LOGIC_CYCLE
    assert ((kick - lockdet.REF_EDGE - detector.CKS_FALL) / lockdet.LOGIC_CYCLE) % 1 == pytest.approx(0, abs=1e-6)
    assert kick + lockdet.LOGIC_CYCLE + 1 * NS < step < kick + lockdet.LOGIC_CYCLE + 2 * NS
    assert stop > kick + (lockdet.STEP_SAMPLES + 1) * lockdet.LOGIC_CYCLE + 1 * NS


def test_loop_deck_adds_the_loop_phase_to_the_carrier():
    import types
    import lockdet
    corner = types.SimpleNamespace(name="typ", vdd=1.2)
    text = detector.body(corner, 0.0, (), 4, loop_open=50 * NS, swing=1.0)
    assert text.count("+ v(phase) - v(coarse))") == 2
    assert "BPH 0 phase I = -%g * v(loop_on)" % detector.LOOP_GAIN in text
    assert "v(phase)" not in detector.body(corner, 0.0, (), 4, swing=1.0)


def clock_wave(delay, stop, step=5e-12, edge=25e-12, vdd=1.2):
    """A REF/2 clock with linear edges, falling `delay` after REF_EDGE on even REF edges."""
    import lockdet
    times = [k * step for k in range(int(stop / step) + 1)]
    values = []
    for t in times:
        phase = (t - lockdet.REF_EDGE - delay) % (2 * lockdet.T_REF)
        if phase < edge:
            values.append(vdd * (1 - phase / edge))
        elif phase < lockdet.T_REF:
            values.append(0.0)
        elif phase < lockdet.T_REF + edge:
            values.append(vdd * (phase - lockdet.T_REF) / edge)
        else:
            values.append(vdd)
    return times, values


def test_clock_figures_known_delays_and_edge():
    import lockdet
    t, cks0 = clock_wave(0.43 * NS, 60 * NS)
    _, cks1 = clock_wave(5.43 * NS, 60 * NS)
    delays, slowest = lockdet.clock_figures(t, {"cks0": cks0, "cks1": cks1}, 1.2, 2 * NS)
    assert delays[0] == pytest.approx(0.43 * NS + 12.5e-12, abs=1e-12)
    assert delays[1] == pytest.approx(5.43 * NS + 12.5e-12, abs=1e-12)
    assert slowest == pytest.approx(15e-12, abs=1e-12)


def test_clock_figures_same_edge_or_no_edge_fails():
    import lockdet
    t, cks0 = clock_wave(0.43 * NS, 60 * NS)
    with pytest.raises(sim.SimulationError):
        lockdet.clock_figures(t, {"cks0": cks0, "cks1": cks0}, 1.2, 2 * NS)
    with pytest.raises(sim.SimulationError):
        lockdet.clock_figures(t, {"cks0": cks0, "cks1": [0.0] * len(t)}, 1.2, 2 * NS)


def test_quadrature_corners_turn_only_bank_b_first_sample():
    import lockdet
    corners = lockdet.quadrature_corners()

    def table(when):
        return next(p for (a, p), (b, _) in zip(corners, corners[1:] + [(1.0, 0.0)]) if a <= when < b)

    b_edge = lockdet.REF_EDGE + detector.CKS_FALL + lockdet.T_REF
    assert table(b_edge) == pytest.approx(math.pi / 2)
    assert table(b_edge - lockdet.T_REF) == 0.0
    assert table(b_edge + lockdet.T_REF) == 0.0
    assert corners[-1][0] < detector.QUAD_TAKE < b_edge + lockdet.T_REF
