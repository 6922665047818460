import math
import os
import subprocess
import sys
import types

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import detector  # noqa: E402
import lockdet  # noqa: E402
import record  # noqa: E402
import sim  # noqa: E402
import top  # noqa: E402
from fake_run import run  # noqa: E402

NS = 1e-9
CORNER = types.SimpleNamespace(name="typ", vdd=1.2, vddh=3.3, folder="/nowhere", header="/nowhere/h",
                               netlist="/nowhere/n")


def phase_at(corners, when):
    """The carrier's extra phase at `when` from (time, phase) corners, held past the last."""
    for (a, p), (b, q) in zip(corners, corners[1:]):
        if a <= when <= b:
            return p + (q - p) * (when - a) / (b - a)
    return corners[-1][1]


# CASES
def test_beat_samples_known_and_uneven_beats_fail():
    assert lockdet.beat_samples(lockdet.F_REF / 24) == 24
    assert lockdet.beat_samples(lockdet.F_REF / 10) == 10
    for beat in (lockdet.F_REF / 23, lockdet.F_REF / 7.5, lockdet.F_REF, 0.3 * lockdet.F_REF):
        with pytest.raises(sim.SimulationError):
            lockdet.beat_samples(beat)


@pytest.mark.parametrize("offset, first, count", [(0.0, 0, 20), (0.5, 0, 20), (1.5, 7, 3), (1.0, -1, 3)])
def test_case_segment_samples_fall_at_the_case_phases_on_their_banks(offset, first, count):
    beat = lockdet.F_REF / 20
    step = 2 * math.pi * beat * lockdet.T_REF
    segment, corners, _ = lockdet.case_segment(33 * NS, 0.7, beat, offset, first, count)
    assert segment["first"] == first % 20
    assert (segment["index"] - segment["first"]) % 2 == 0
    assert segment["begin"] == pytest.approx(lockdet.sample_edge(segment["index"]))
    assert segment["stop"] - segment["begin"] == pytest.approx(count * lockdet.T_REF)
    assert corners[0] == (33 * NS, 0.7)
    assert lockdet.sample_edge(segment["index"] - lockdet.SETTLE_SAMPLES) > 33 * NS + detector.JUMP
    for k in range(-lockdet.SETTLE_SAMPLES, count):
        want = (offset + segment["first"] + k) * step
        got = phase_at(corners, lockdet.sample_edge(segment["index"] + k))
        assert math.remainder(got - want, 2 * math.pi) == pytest.approx(0, abs=1e-9)


def test_case_segment_offsets_one_step_apart_swap_the_banks():
    beat = lockdet.F_REF / 10
    step = 2 * math.pi * beat * lockdet.T_REF
    zero, corners_zero, _ = lockdet.case_segment(0.0, 0.0, beat, 0.0, 0, 10)
    one, corners_one, _ = lockdet.case_segment(0.0, 0.0, beat, 1.0, 0, 10)
    bank_a_zero = phase_at(corners_zero, lockdet.sample_edge(zero["index"]))
    bank_a_one = phase_at(corners_one, lockdet.sample_edge(one["index"]))
    assert zero["index"] % 2 == one["index"] % 2 == 0
    assert math.remainder(bank_a_one - bank_a_zero - step, 2 * math.pi) == pytest.approx(0, abs=1e-9)


def test_case_segment_jumps_the_short_way():
    beat = lockdet.F_REF / 24
    _, corners, _ = lockdet.case_segment(0.0, 40.0, beat, 0.0, 0, 24)
    assert abs(corners[1][1] - 40.0) <= math.pi


def test_case_segment_garbled_cases_fail():
    beat = lockdet.F_REF / 20
    for offset, count, settle in ((2.0, 3, 1), (-0.1, 3, 1), (0.0, 0, 1), (0.0, 21, 1), (0.0, 3, 0)):
        with pytest.raises(sim.SimulationError):
            lockdet.case_segment(0.0, 0.0, beat, offset, 0, count, settle)


def test_ci_schedule_arcs_for_flagging_beats_and_whole_periods_else():
    worst = {"8p3": (1.5, 3, None), "10": (0.0, 19, 4), "12p5": (0.5, None, None), "20": (1.0, 0, 5)}
    segments, corners = lockdet.ci_schedule(worst, 120 * NS)
    found = {segment["name"]: segment for segment in segments}
    assert len(segments) == 4
    assert (found["8p3"]["first"], found["8p3"]["count"], found["8p3"]["part"]) == (0, 24, "period")
    assert (found["12p5"]["first"], found["12p5"]["count"], found["12p5"]["part"]) == (0, 16, "period")
    assert (found["10"]["first"], found["10"]["count"], found["10"]["part"]) == (18, 3, "rise")
    assert (found["20"]["first"], found["20"]["count"], found["20"]["part"]) == (9, 3, "rise")
    assert found["20"]["offset"] == 1.0
    times = [time for time, _ in corners]
    assert all(b > a for a, b in zip(times, times[1:]))
    del worst["20"]
    with pytest.raises(sim.SimulationError):
        lockdet.ci_schedule(worst, 120 * NS)


def test_ci_schedule_runs_the_quiet_beat_over_the_arcs_of_its_rise_and_fall():
    worst = {"8p3": (0.5, 22, 7), "10": (0.0, 19, 4), "12p5": (1.0, 14, 5), "20": (0.5, 9, 4)}
    segments, corners = lockdet.ci_schedule(worst, 120 * NS)
    quiet = sorted((segment["part"], segment["first"], segment["count"], segment["offset"])
                   for segment in segments if segment["name"] == "8p3")
    assert quiet == [("fall", 6, 3, 0.5), ("rise", 21, 3, 0.5)]
    assert len(segments) == 5
    times = [time for time, _ in corners]
    assert all(b > a for a, b in zip(times, times[1:]))
    whole, _ = lockdet.ci_schedule(dict(worst, **{"8p3": (0.5, 22, None)}), 120 * NS)
    assert segments[-1]["stop"] < whole[-1]["stop"] - 14 * lockdet.T_REF
    worst["8p3"] = (0.5, None, 7)
    segments, _ = lockdet.ci_schedule(worst, 120 * NS)
    assert [segment["part"] for segment in segments if segment["name"] == "8p3"] == ["period"]


def test_case_rises_known_index_and_time_in_the_period():
    segment = {"samples": 20, "first": 18, "count": 3, "begin": 100 * NS, "stop": 115 * NS}
    found = lockdet.case_rises([99 * NS, 104.9 * NS, 106 * NS, 111.5 * NS, 115 * NS], segment)
    assert [index for index, _ in found] == [18, 19, 0]
    assert [offset for _, offset in found] == pytest.approx([94.9 * NS, 96 * NS, 1.5 * NS])
    assert lockdet.case_rises([], segment) == []


PERIOD = {"samples": 24, "first": 0, "count": 24, "begin": 31.48 * NS, "stop": 151.48 * NS}


def test_period_transitions_rises_away_from_the_ends():
    found = lockdet.period_transitions([20 * NS, 140.2 * NS, 141.5 * NS], [68 * NS, 141.2 * NS], PERIOD)
    assert [index for index, _ in found] == [21, 22]
    assert [offset for _, offset in found] == pytest.approx([108.72 * NS, 110.02 * NS])


def test_period_transitions_take_the_falls_where_a_rise_sits_at_an_end():
    assert lockdet.period_transitions([31.231 * NS, 156.39 * NS], [74.4 * NS], PERIOD) == [
        (8, pytest.approx(42.92 * NS))]
    found = lockdet.period_transitions([33 * NS, 148 * NS], [74.4 * NS], PERIOD)
    assert [index for index, _ in found] == [8]
    assert lockdet.period_transitions([33 * NS], [74.4 * NS], PERIOD) == [(8, pytest.approx(42.92 * NS))]


def test_period_transitions_need_a_whole_period():
    with pytest.raises(sim.SimulationError):
        lockdet.period_transitions([], [], dict(PERIOD, count=3))


# CHAIN CLOCK
def pwl(points, times):
    """Values of a piecewise-linear wave given by (time, value) corners, held outside them."""
    out, k = [], 0
    for when in times:
        while k + 2 < len(points) and points[k + 1][0] <= when:
            k += 1
        (a, p), (b, q) = points[k], points[k + 1]
        out.append(p if when <= a else q if when >= b else p + (q - p) * (when - a) / (b - a))
    return out


def waves_of(shapes):
    times = sorted({when for points in shapes.values() for when, _ in points})
    return times, {name: pwl(points, times) for name, points in shapes.items()}


def pulse(rise, width, dip=None, edge=0.05 * NS, low=0.0, high=1.2):
    """One high pulse from `rise`; with dip = (start, level, length) it sags to level for length inside."""
    points = [(rise, low), (rise + edge, high)]
    if dip:
        start, level, length = dip
        points += [(start, high), (start + edge, level), (start + edge + length, level),
                   (start + 2 * edge + length, high)]
    return points + [(rise + width, high), (rise + width + edge, low)]


HANDOVER = (141.484 * NS, 30 * NS, (142.55 * NS, 0.593, 0.07 * NS))    # the typ case of the sweep's first record


def test_chain_edges_ignore_a_short_dip_that_cmp_crosses():
    rise, width, dip = HANDOVER
    t, w = waves_of({"cmp": [(0.0, 0.0)] + pulse(rise, width, dip) + [(160 * NS, 0.0)],
                     detector.CHAIN_CLOCK: [(0.0, 0.0)] + pulse(rise + 5e-12, width) + [(160 * NS, 0.0)]})
    cmp_rises = detector.crossings(t, w["cmp"], 0.6, True)
    assert len(cmp_rises) == 2
    rises, falls = lockdet.chain_edges(t, w, 1.2)
    assert rises == [pytest.approx(141.514 * NS)]
    assert falls == [pytest.approx(171.514 * NS)]
    found = lockdet.period_transitions(rises, falls, PERIOD)
    assert found == [(22, pytest.approx(110.034 * NS))]
    assert len(lockdet.period_transitions(cmp_rises, detector.crossings(t, w["cmp"], 0.6, False), PERIOD)) == 2


def test_chain_edges_without_the_chain_clock_fail():
    t, w = waves_of({"cmp": [(0.0, 0.0)] + pulse(*HANDOVER) + [(160 * NS, 0.0)]})
    with pytest.raises(sim.SimulationError):
        lockdet.chain_edges(t, w, 1.2)


def count_waves(saved):
    """A count deck's waves: the chain clock once every 50 ns from 30 ns, FLAG 0.4 ns after its 16th rise, which
    stops it, and CMP beside it with a 70 ps dip after each rise, running on after FLAG."""
    rises = [30 * NS + k * 50 * NS for k in range(16)]
    chain, cmp = [(0.0, 0.0)], [(0.0, 0.0)]
    for rise in rises:
        chain += pulse(rise, 25 * NS)
        cmp += pulse(rise, 25 * NS, (rise + 1 * NS, 0.59, 0.07 * NS))
    cmp += pulse(830 * NS, 2 * NS)
    shapes = {name: [(0.0, 0.0), (835 * NS, 0.0)] for name in saved}
    shapes.update({"cmp": cmp + [(835 * NS, 0.0)], "flag": [(0.0, 0.0), (780.4 * NS, 0.0), (780.45 * NS, 1.2),
                                                           (835 * NS, 1.2)]})
    if detector.CHAIN_CLOCK in saved:
        shapes[detector.CHAIN_CLOCK] = chain + [(835 * NS, 0.0)]
    return waves_of(shapes)


def write_count(folder, saved):
    t, w = count_waves(saved)
    os.makedirs(os.path.join(folder, "count"))
    with open(os.path.join(folder, "count", "count.txt"), "w") as handle:
        for k, when in enumerate(t):
            handle.write(" ".join("%.15g %.15g" % (when, w[name][k]) for name in saved) + "\n")


def test_count_figures_count_the_chain_clock_not_cmp(tmp_path):
    write_count(str(tmp_path), detector.SAVED)
    count = lockdet.count_figures(types.SimpleNamespace(**dict(vars(CORNER), folder=str(tmp_path))))
    assert count["count"] == 16
    assert count["flag_time"] == pytest.approx(760.425 * NS)
    assert count["flag_delay"] == pytest.approx(0.4 * NS, abs=1e-12)


def test_count_figures_without_the_chain_clock_fail(tmp_path):
    write_count(str(tmp_path), [name for name in detector.SAVED if name != detector.CHAIN_CLOCK])
    with pytest.raises(sim.SimulationError):
        lockdet.count_figures(types.SimpleNamespace(**dict(vars(CORNER), folder=str(tmp_path))))


def decision_waves(rise):
    """Bank A samples 120 mV at 100 ns and 20 mV at 110 ns, bank B 60 mV at 105 ns, and g and CMP rise at `rise`."""
    clock0 = [(0.0, 1.2), (100 * NS, 1.2), (100.05 * NS, 0.0), (105.1 * NS, 0.0), (105.15 * NS, 1.2),
              (110 * NS, 1.2), (110.05 * NS, 0.0), (115.1 * NS, 0.0), (115.15 * NS, 1.2), (125 * NS, 1.2)]
    clock1 = [(0.0, 0.0), (100.1 * NS, 0.0), (100.15 * NS, 1.2), (105 * NS, 1.2), (105.05 * NS, 0.0),
              (110.1 * NS, 0.0), (110.15 * NS, 1.2), (115 * NS, 1.2), (115.05 * NS, 0.0), (125 * NS, 0.0)]
    held_a = [(0.0, 0.5), (100 * NS, 0.5), (100.05 * NS, 0.62), (110 * NS, 0.62), (110.05 * NS, 0.52),
              (125 * NS, 0.52)]
    edge = [(0.0, 0.0)] + pulse(rise, 3 * NS) + [(125 * NS, 0.0)]
    return waves_of({"cks0": clock0, "cks1": clock1, "x3.ha_p": held_a, "x3.ha_n": [(0.0, 0.5), (125 * NS, 0.5)],
                     "x3.hb_p": [(0.0, 0.5), (105 * NS, 0.5), (105.05 * NS, 0.56), (125 * NS, 0.56)],
                     "x3.hb_n": [(0.0, 0.5), (125 * NS, 0.5)], "cmp": edge, detector.CHAIN_CLOCK: edge})


@pytest.mark.parametrize("rise, index, trip", [(105.3 * NS, 0, 0.120), (110.3 * NS, 1, 0.060)])
def test_case_figures_read_an_edge_against_the_sample_before_the_last(rise, index, trip):
    t, w = decision_waves(rise)
    segment = {"name": "20", "samples": 10, "first": 0, "count": 3, "begin": 100 * NS, "stop": 115 * NS}
    rises, falls = lockdet.chain_edges(t, w, 1.2)
    case = lockdet.case_figures(t, w, 1.2, rises, falls, segment, detector.crossings(t, w["cmp"], 0.6, True))
    assert [found for found, _ in case["rises"]] == [index]
    assert case["rise"] == index
    assert case["trip"] == pytest.approx(trip)
    assert case["peak"] == pytest.approx(0.120)
    assert case["cmp_rises"] == 1


def test_case_figures_give_the_first_fall_against_the_sample_before_the_last():
    t, w = arc_waves([(105.3 * NS, 1.2), (110.3 * NS, 0.0)])
    segment = {"name": "20", "samples": 10, "first": 0, "count": 3, "begin": 100 * NS, "stop": 115 * NS}
    rises, falls = lockdet.chain_edges(t, w, 1.2)
    case = lockdet.case_figures(t, w, 1.2, rises, falls, segment, detector.crossings(t, w["cmp"], 0.6, True))
    assert (case["rise"], case["fall"]) == (0, 1)
    assert [found for found, _ in case["falls"]] == [1]
    t, w = arc_waves([(105.3 * NS, 1.2)])
    rises, falls = lockdet.chain_edges(t, w, 1.2)
    case = lockdet.case_figures(t, w, 1.2, rises, falls, segment, detector.crossings(t, w["cmp"], 0.6, True))
    assert case["fall"] is None and case["falls"] == []


def test_case_figures_miss_an_edge_after_the_span():
    t, w = decision_waves(120.3 * NS)
    segment = {"name": "20", "samples": 10, "first": 0, "count": 3, "begin": 100 * NS, "stop": 115 * NS}
    rises, falls = lockdet.chain_edges(t, w, 1.2)
    case = lockdet.case_figures(t, w, 1.2, rises, falls, segment, detector.crossings(t, w["cmp"], 0.6, True))
    assert case["rises"] == [] and case["trip"] is None and case["cmp_rises"] == 0


def arc_waves(edges):
    """Both banks sampling every 5 ns from 100 ns, the replica holding 90 mV and sspd's banks 0.55 V of common mode,
    and g and CMP going high and low at the (time, level) edges given."""
    clock0, clock1 = [(0.0, 1.2)], [(0.0, 0.0)]
    for k in range(0, 14, 2):
        fall = (100 + 5 * k) * NS
        clock0 += [(fall, 1.2), (fall + 0.05 * NS, 0.0), (fall + 5.1 * NS, 0.0), (fall + 5.15 * NS, 1.2)]
        clock1 += [(fall + 0.1 * NS, 0.0), (fall + 0.15 * NS, 1.2), (fall + 5 * NS, 1.2), (fall + 5.05 * NS, 0.0)]
    chain = [(0.0, 0.0)]
    for when, level in edges:
        chain += [(when, 1.2 - level), (when + 0.05 * NS, level)]
    end = 175 * NS
    shapes = {"cks0": clock0 + [(end, 1.2)], "cks1": clock1 + [(end, 0.0)], "cmp": chain + [(end, chain[-1][1])],
              detector.CHAIN_CLOCK: chain + [(end, chain[-1][1])]}
    for plus, minus in (("x3.ha_p", "x3.ha_n"), ("x3.hb_p", "x3.hb_n"), ("vap", "van"), ("vbp", "vbn")):
        shapes[plus] = [(0.0, 0.595), (end, 0.595)]
        shapes[minus] = [(0.0, 0.505), (end, 0.505)]
    return waves_of(shapes)


QUIET_ARCS = [{"name": "8p3", "part": "rise", "offset": 0.5, "samples": 24, "first": 21, "count": 3, "begin": 100 * NS,
               "stop": 115 * NS},
              {"name": "8p3", "part": "fall", "offset": 0.5, "samples": 24, "first": 6, "count": 3, "begin": 130 * NS,
               "stop": 145 * NS}]


def test_beat_windows_bound_the_quiet_beat_by_the_rises_of_both_arcs(capsys):
    t, w = arc_waves([(105.3 * NS, 1.2), (140.3 * NS, 0.0)])
    toggles, trips = lockdet.beat_windows(t, w, 1.2, QUIET_ARCS, 1 * NS)
    assert toggles == {"8p3": (14, 15)}
    assert trips == [pytest.approx(0.09)]
    assert "8p3 MHz beat: 14 to 15 toggles a window at most" in capsys.readouterr().err
    t, w = arc_waves([(105.3 * NS, 1.2), (135.3 * NS, 0.0), (138.3 * NS, 1.2), (141.3 * NS, 0.0)])
    toggles, _ = lockdet.beat_windows(t, w, 1.2, QUIET_ARCS, 1 * NS)
    assert toggles["8p3"][1] >= 28


@pytest.mark.parametrize("edges", [[(150.3 * NS, 1.2), (160.3 * NS, 0.0)], [(105.3 * NS, 1.2)],
                                   [(105.3 * NS, 1.2), (160.3 * NS, 0.0)]])
def test_beat_windows_fail_where_a_transition_left_the_quiet_beat_arcs(edges):
    t, w = arc_waves(edges)
    with pytest.raises(sim.SimulationError, match="not bounded"):
        lockdet.beat_windows(t, w, 1.2, QUIET_ARCS, 1 * NS)


def test_beat_windows_count_a_flagging_arc_from_below_and_without_a_rise_none():
    arc = [dict(QUIET_ARCS[0], name="10", samples=20, first=17)]
    t, w = arc_waves([(110.3 * NS, 1.2), (140.3 * NS, 0.0)])
    assert lockdet.beat_windows(t, w, 1.2, arc, 1 * NS)[0] == {"10": (16, 17)}
    t, w = arc_waves([(150.3 * NS, 1.2)])
    assert lockdet.beat_windows(t, w, 1.2, arc, 1 * NS)[0] == {"10": (0, 0)}


def test_held_common_takes_both_banks_over_the_segments_and_fails_without_a_sample():
    t, w = arc_waves([])
    assert lockdet.held_common(t, w, 1.2, QUIET_ARCS) == (pytest.approx(0.55), pytest.approx(0.55))
    with pytest.raises(sim.SimulationError):
        lockdet.held_common(t, w, 1.2, [dict(QUIET_ARCS[0], begin=200 * NS, stop=215 * NS)])


def test_window_range_one_rise_a_period_at_and_above_the_threshold():
    assert lockdet.window_range([30 * NS], 100 * NS, 1 * NS) == (16, 17)
    assert lockdet.window_range([30 * NS], 120 * NS, 1 * NS) == (14, 15)
    assert lockdet.window_range([30 * NS, 90 * NS], 120 * NS, 1 * NS) == (28, 29)
    assert lockdet.window_range([], 100 * NS, 1 * NS) == (0, 0)


def test_beat_row_needs_flag_at_the_fewest_and_none_at_the_most():
    assert lockdet.beat_row("10", (16, 17), True)
    assert not lockdet.beat_row("10", (15, 16), True)
    assert not lockdet.beat_row("10", (16, 17), False)
    assert lockdet.beat_row("8p3", (14, 15), True)
    assert not lockdet.beat_row("8p3", (15, 16), True)
    assert not lockdet.beat_row("8p3", (14, 15), False)


def cases(values):
    """Sweep cases whose first fall comes five samples after their first rise."""
    return [{"name": name, "offset": offset, "rises": rises, "peak": peak, "rise": rise,
             "fall": None if rise is None else rise + 5} for name, offset, rises, peak, rise in values]


def test_worst_cases_pick_fewest_or_most_rises_then_peak_in_both_orders():
    values = [("10", 0.0, 1, 0.200, 19), ("10", 0.5, 1, 0.150, 18), ("10", 1.0, 2, 0.120, 17),
              ("8p3", 0.0, 1, 0.200, 17), ("8p3", 0.5, 2, 0.150, 16), ("8p3", 1.0, 1, 0.250, 15),
              ("12p5", 0.0, 1, 0.180, 4), ("12p5", 0.5, 0, 0.070, None),
              ("20", 0.0, 1, 0.160, 2), ("20", 1.5, 1, 0.190, 3)]
    for order in (values, list(reversed(values))):
        worst = lockdet.worst_cases(cases(order))
        assert worst == {"10": (0.5, 18, 23), "8p3": (0.5, 16, None), "12p5": (0.5, None, None), "20": (0.0, 2, 7)}


def test_worst_cases_follow_their_picks(monkeypatch):
    values = [("10", 0.0, 1, 0.200, 19), ("10", 0.5, 2, 0.150, 18), ("8p3", 0.0, 1, 0.200, 17),
              ("8p3", 0.5, 2, 0.150, 16)]
    monkeypatch.setattr(lockdet, "WORST_FLAGGING", "most")
    monkeypatch.setattr(lockdet, "WORST_QUIET", "fewest")
    assert lockdet.worst_cases(cases(values)) == {"10": (0.5, 18, None), "8p3": (0.0, 17, 22)}
    monkeypatch.setattr(lockdet, "WORST_KEYS", ("peak", "rises"))
    assert lockdet.worst_cases(cases(values)) == {"10": (0.0, 19, 24), "8p3": (0.5, 16, None)}
    monkeypatch.setattr(lockdet, "WORST_QUIET", "least")
    with pytest.raises(sim.SimulationError):
        lockdet.worst_cases(cases(values))


def test_worst_cases_skip_a_beat_with_a_failed_case():
    found = cases([("10", 0.0, 1, 0.2, 19), ("20", 0.0, 1, 0.2, 2)])
    found.append({"name": "20", "offset": 0.5, "failed": "ngspice failed"})
    assert lockdet.worst_cases(found) == {"10": (0.0, 19, 24)}


def test_fitted_slope_known_sine_offset_and_garbled():
    assert lockdet.fitted_slope([[0.2, 0.0, 0.0], [0.2, 0.0, 0.0]]) == pytest.approx(0.2)
    assert lockdet.fitted_slope([[0.2, 0.0, 0.0], [0.0, 0.2, 0.0]]) == pytest.approx(0.2 / math.sqrt(2))
    assert lockdet.fitted_slope([[0.1, 0.0, 0.05], [0.1, 0.0, 0.05]]) == pytest.approx(0.1 * math.sqrt(0.75))
    assert lockdet.fitted_slope([[0.3, 0.0, 0.0], [0.1, 0.0, 0.0]]) == pytest.approx(0.2)
    for fits in ([[0.01, 0.0, 0.0], [0.01, 0.0, 0.0]], [[0.1, 0.0, 0.12], [0.1, 0.0, 0.12]],
                 [[0.2, 0.0, 0.0]], [[0.2, 0.0], [0.2, 0.0]]):
        with pytest.raises(sim.SimulationError):
            lockdet.fitted_slope(fits)


# CHECKSUMS
NETLIST = """* The cells of bench lockdet
* vcobuf
.subckt vcobuf VREG VSS TP TN SP SN
XQ1 VREG TP SP VSS npn13G2 Nx=1
.ends vcobuf

.SUBCKT refbuf VDD VSS REF CKR CKS0 CKS1
XM1 a REF VSS VSS sg13_lv_nmos w=1u l=0.13u
.ENDS refbuf
.subckt sspd VDD VSS SP SN CKS0 CKS1 VA_P VA_N VB_P VB_N
C1 SP VSS 1f
.ends sspd
.subckt lockdet VDD VSS SP SN CKS0 CKS1 RST FLAG CMP
C1 SP VSS 2f   \n.ends lockdet
""" + "".join(".subckt %s A B\nC1 A B 1f\n.ends %s\n" % (name, name) for name in lockdet.TANK_COVERED)
TEXTS = {"deck": "deck text\n", "tank deck": "tank deck text\n", "constants": "lockdet.STEP = 1\n"}


def test_sha256_known_answer():
    assert record.sha256("abc") == "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad"


def test_subckt_text_known_any_case_and_trailing_blanks():
    assert record.subckt_text(NETLIST, "vcobuf") == (".subckt vcobuf VREG VSS TP TN SP SN\n"
                                                      "XQ1 VREG TP SP VSS npn13G2 Nx=1\n.ends vcobuf\n")
    assert record.subckt_text(NETLIST, "refbuf").startswith(".SUBCKT refbuf")
    assert record.subckt_text(NETLIST, "lockdet").endswith("C1 SP VSS 2f\n.ends lockdet\n")


def test_subckt_text_missing_twice_or_unended_fails():
    with pytest.raises(sim.SimulationError):
        record.subckt_text(NETLIST, "refdet")
    with pytest.raises(sim.SimulationError):
        record.subckt_text(NETLIST + NETLIST, "sspd")
    with pytest.raises(sim.SimulationError):
        record.subckt_text(".subckt sspd A B\nC1 A B 1f\n.subckt other A\n.ends other\n", "sspd")
    with pytest.raises(sim.SimulationError):
        record.subckt_text(".subckt sspd A B\nC1 A B 1f\n", "sspd")


def test_netlist_sums_follow_one_block_and_each_code_text():
    sums = lockdet.netlist_sums(NETLIST, TEXTS)
    assert set(sums) == set(lockdet.COVERED) | set(lockdet.TANK_COVERED) | set(lockdet.CODE)
    moved = lockdet.netlist_sums(NETLIST.replace("C1 SP VSS 1f", "C1 SP VSS 2f"), TEXTS)
    assert [name for name in sums if sums[name] != moved[name]] == ["sspd"]
    oscillator = lockdet.netlist_sums(NETLIST.replace(".subckt vco A B\nC1 A B 1f", ".subckt vco A B\nC1 A B 2f"),
                                      TEXTS)
    assert [name for name in sums if sums[name] != oscillator[name]] == ["vco"]
    for name in lockdet.CODE:
        other = lockdet.netlist_sums(NETLIST, dict(TEXTS, **{name: "other\n"}))
        assert [key for key in sums if sums[key] != other[key]] == [name]
    assert lockdet.netlist_sums(NETLIST.replace("* vcobuf", "* the buffer"), TEXTS) == sums


def test_check_sums_pass_on_a_match_and_name_what_differs():
    sums = lockdet.netlist_sums(NETLIST, TEXTS)
    lockdet.check_sums(dict(sums), sums, "typ")
    changed = dict(sums, lockdet="0" * 64)
    with pytest.raises(sim.SimulationError, match="lockdet no longer match"):
        lockdet.check_sums(changed, sums, "typ")
    short = dict(sums)
    del short["deck"]
    with pytest.raises(sim.SimulationError, match="deck"):
        lockdet.check_sums(short, sums, "typ")


def test_deck_code_has_no_include_and_follows_the_step():
    text = lockdet.deck_code(CORNER)
    assert ".include" not in text.lower()
    assert "tran 1p" in text and "v(loop_held)" in text
    step = detector.MAX_STEP
    try:
        detector.MAX_STEP = step / 2
        assert lockdet.deck_code(CORNER) != text
    finally:
        detector.MAX_STEP = step
    assert lockdet.deck_code(CORNER) == text


def test_tank_deck_code_is_the_loop_band_deck_and_its_preset_deck():
    text = lockdet.tank_deck_code(CORNER)
    assert ".include" not in text.lower()
    assert text.count("XVCO vreg 0 tp tn vp vi b2 b1 b0 enh ibt vco") == 2
    assert "XBUF vregl 0 tp tn sp sn vcobuf" in text and "Xldo vddh vdd 0 vbg vdd vreg_ldo pg ldo" in text
    assert text.count("vco band %d" % top.OVERRIDE_BAND) == 2


@pytest.mark.parametrize("module, name, value", [
    ("lockdet", "SWEEP_OFFSETS", (0.0, 0.5, 1.0)),
    ("lockdet", "WORST_FLAGGING", "most"),
    ("lockdet", "WORST_KEYS", ("peak", "rises")),
    ("lockdet", "RELEASE_GUARD", 2e-9),
    ("lockdet", "STEP_RAD", 0.1),
    ("lockdet", "MATCH_PCT", 5.0),
    ("vco", "WINDOW_NS", 2.0),
    ("loop", "OVERRIDE_BAND", 4),
])
def test_a_changed_sweep_constant_fails_the_check(monkeypatch, module, name, value):
    modules = {"lockdet": lockdet, "vco": top, "loop": top}
    before = lockdet.netlist_sums(NETLIST, dict(TEXTS, constants=lockdet.constants_code()))
    monkeypatch.setattr(modules[module], name, value)
    after = lockdet.netlist_sums(NETLIST, dict(TEXTS, constants=lockdet.constants_code()))
    assert [key for key in before if before[key] != after[key]] == ["constants"]
    with pytest.raises(sim.SimulationError, match="constants no longer match"):
        lockdet.check_sums(before, after, "typ")


def test_constants_code_leaves_out_the_record_and_the_solver_order(monkeypatch):
    before = lockdet.constants_code()
    assert "lockdet.SWEEP_OFFSETS = (0.0, 0.5, 1.0, 1.5)\n" in before and "loop.OVERRIDE_BAND = 3\n" in before
    assert "RECORD" not in before and "_HEAD" not in before and "SETTINGS_ORDER" not in before
    assert "vco.VREG = 2.5\n" in before and "lockdet.HOLD_GAIN = 0.005\n" in before and "vco.F_TARGET" not in before
    assert "COIL_L" not in before and "CTRL_" not in before and "TRIM =" not in before
    monkeypatch.setattr(lockdet, "RECORD_NOTE", "# another note")
    monkeypatch.setattr(lockdet, "SUMS_HEAD", "| block | sum |")
    monkeypatch.setitem(top.SETTINGS_ORDER, "typ", ("sparse",))
    assert lockdet.constants_code() == before


def test_ci_deck_starts_warm_drops_the_trim_phase_and_raises_rst_at_the_quiet_end():
    worst = {"8p3": (0.0, None, None), "10": (0.0, 19, 4), "12p5": (0.0, 15, 4), "20": (0.0, 0, 5)}
    warm = dict([(lockdet.WARM_PHASE, 2.1)] + [(node, 0.5) for node, _ in detector.WARM_NODES + detector.WARM_LEVELS])
    (_, text), segments = lockdet.ci_job(CORNER, worst, warm, 0.2, 1.092)
    end = lockdet.WARM_RELEASE + lockdet.QUIET_SPAN
    step, start = lockdet.ci_step_schedule()
    assert text.count("+ (v(phase)) * v(loop_held))") == 2
    assert "BTP tp 0 V = 2.5 + 0.273 * " in text
    assert "VHELD loop_held 0 PWL(0 1 %.12g 1 %.12g 0)" % (start, start + detector.JUMP) in text
    assert "%.12g, %.12g, %.12g, %.12g, %.12g, %.12g" % (step, 0.0, step + detector.KICK_RAMP, -lockdet.STEP_RAD,
                                                          start, -lockdet.STEP_RAD) in text
    assert "VRST rst 0 PWL(0 1.2 %.12g 1.2 %.12g 0 %.12g 0 %.12g 1.2)" % (
        lockdet.WARM_RELEASE - 50e-12, lockdet.WARM_RELEASE, end, end + 50e-12) in text
    assert "BPH 0 phase I = %g * v(loop_on)" % (-detector.LOOP_GAIN / 0.2) in text
    assert "optran" not in text and "v(coarse)" not in text
    assert ".ic v(x2.cm)=0.500000" in text
    delay = (-2.1 / (2 * math.pi * lockdet.F_VCO)) % detector.T_VCO
    assert "u(time - %.12g)" % delay in text
    segment = segments[0]
    assert segment["begin"] > start + detector.JUMP


def test_ci_step_follows_the_quiet_stretch_as_the_lock_deck_step_follows_its_kick():
    step, start = lockdet.ci_step_schedule()
    end = lockdet.WARM_RELEASE + lockdet.QUIET_SPAN
    edge = step - lockdet.STEP_AFTER_EDGE
    assert end < edge <= end + lockdet.LOGIC_CYCLE
    assert ((edge - lockdet.REF_EDGE - detector.CKS_FALL) / lockdet.LOGIC_CYCLE) % 1 == pytest.approx(0, abs=1e-6)
    _, kick, lock_step, _ = lockdet.lock_schedule()
    assert lock_step - (kick + lockdet.LOGIC_CYCLE) == pytest.approx(step - edge)
    last = edge + lockdet.STEP_SAMPLES * lockdet.LOGIC_CYCLE
    assert last < start < last + 1 * NS


def test_count_deck_runs_past_the_sixteenth_toggle_without_a_stop_condition():
    _, text = lockdet.count_job(CORNER, 0.19, 0.64, 1.05)
    assert "\ntran 1p %.12g 0 %.12g\n" % (
        lockdet.T_RELEASE + lockdet.FLAG_COUNT / lockdet.COUNT_BEAT + lockdet.COUNT_TAIL, lockdet.COUNT_STEP) in text
    assert "stop when" not in text
    assert "stop when" not in lockdet.loss_jobs(CORNER)[0][1]
    start = "\n.nodeset v(x0.ep)=1.6 v(x0.en)=1.6 v(x0.xqp.t)=5 v(x0.xqn.t)=5\n"
    for deck in (text, lockdet.loss_jobs(CORNER)[0][1], lockdet.lock_job(CORNER, 1.05)[1]):
        assert "\noptran 0 0 0 0.25n 300n 0\n" in deck
        assert deck.count(start) == 1


def test_count_deck_senses_each_chain_latch_node_onto_its_own_load():
    _, text = lockdet.count_job(CORNER, 0.19, 0.64, 1.05)
    lines = text.splitlines()
    sources = [line.split() for line in lines if line.startswith("ESENSE")]
    loads = [line.split() for line in lines if line.startswith("CSENSE")]
    series = [line.split() for line in lines if line.startswith("RSENSE")]
    assert [words[3] for words in sources] == list(lockdet.COUNT_SENSED)
    assert len(set(words[1] for words in sources)) == len(sources)
    assert len(series) == len(loads) == len(sources)
    for words in sources:
        assert words[2] == words[4] == "0" and words[5] == "1"
        resistor = [item for item in series if item[0] == "R" + words[0][1:]]
        assert len(resistor) == 1 and resistor[0][1] == words[1] and resistor[0][3] == "10"
        assert ["C" + words[0][1:], resistor[0][2], "0", "1e-12"] in loads
        assert [line for line in lines if resistor[0][2] in line.split()[1:3]] == [
            " ".join(resistor[0]), " ".join(["C" + words[0][1:], resistor[0][2], "0", "1e-12"])]
    # each load's time constant far under the deck's step, so the step control still sees every edge
    assert lockdet.COUNT_SENSE_SERIES * lockdet.COUNT_SENSE_LOAD <= lockdet.COUNT_STEP / 10
    for stage in range(5):
        for node in ("kb%d" % stage, "q%d" % stage, "qb%d" % stage):
            assert "x3." + node in lockdet.COUNT_SENSED
    # the deck reaches lockdet's own nodes through its sensors' controls alone, so it loads none of them
    for node in lockdet.COUNT_SENSED:
        if node.startswith("x3."):
            users = [line for line in lines if node in line.split()[1:]]
            assert users and all(line.startswith("ESENSE") for line in users), node


def test_count_deck_sensed_nodes_are_lockdets():
    with open(os.path.join(sim.ROOT, "analog", "lockdet.spice")) as handle:
        nodes = {word.lower() for line in handle if line.strip() and not line.startswith(("*", ".")) for word in
                 line.split(";")[0].split()[1:]}
    for node in lockdet.COUNT_SENSED:
        if node.startswith("x3."):
            assert node[3:] in nodes, node
    assert "X3 vdd 0 sp sn cks0 cks1 rst flag cmp lockdet" in lockdet.count_job(CORNER, 0.19, 0.64, 1.05)[1]
    with open(os.path.join(sim.ROOT, "analog", "vcobuf.spice")) as handle:
        text = handle.read().lower()
    for node, _ in detector.VCOBUF_START:
        inner = node.split(".")[1:]
        assert inner == ["ep"] or inner == ["en"] or (inner[1] == "t" and "\n%s " % inner[0] in text), node
    assert " ep " in text and " en " in text


def test_count_deck_starts_both_decision_flops_high():
    _, text = lockdet.count_job(CORNER, 0.19, 0.64, 1.05)
    found = [line for line in text.splitlines() if line.startswith(".nodeset") and "x3." in line]
    assert found == [".nodeset v(x3.fa)=%g v(x3.fb)=%g" % (CORNER.vdd, CORNER.vdd)]
    assert lockdet.COUNT_FLOPS_HIGH == ("x3.fa", "x3.fb")
    # each is a flop's output, the inverter from its slave latch
    with open(os.path.join(sim.ROOT, "analog", "lockdet.spice")) as handle:
        devices = [line.split(";")[0].split() for line in handle if line.startswith("XL")]
    for output, slave in (("fa", "sa"), ("fb", "sb")):
        assert len([words for words in devices if words[1:3] == [output, slave] and words[3] in ("VSS", "VDD")]) == 2
    assert not [line for line in lockdet.deck_code(CORNER).splitlines() if line.startswith(".nodeset") and "x3." in line]


def test_only_the_count_deck_senses():
    assert "ESENSE" not in lockdet.lock_job(CORNER, 1.05)[1]
    assert all("ESENSE" not in text for _, text in lockdet.loss_jobs(CORNER))
    assert "ESENSE" not in lockdet.deck_code(CORNER)
    assert lockdet.step_sensors(()) == []


def test_carrier_without_a_swing_fails():
    with pytest.raises(sim.SimulationError):
        detector.body(CORNER, 0.0, (), 4)
    with pytest.raises(sim.SimulationError):
        detector.body(CORNER, 0.0, (), 4, swing=0.0)
    assert "BTP" not in detector.body(CORNER, 0.0, (), 4, carrier_on=False)


def test_zero_referred_takes_the_replica_from_the_banks_mean_on_either_side():
    assert lockdet.zero_referred([-0.004, 0.013], [-0.012, 0.006]) == pytest.approx(0.016)
    assert lockdet.zero_referred([0.004, -0.013], [0.012, -0.006]) == pytest.approx(0.016)
    assert lockdet.zero_referred([0.013, -0.004], [0.006, -0.012]) == pytest.approx(0.016)
    assert lockdet.zero_referred([-0.001, 0.015], [-0.009, 0.009]) == pytest.approx(0.015)
    with pytest.raises(sim.SimulationError):
        lockdet.zero_referred([], [0.0, 0.0])
    with pytest.raises(sim.SimulationError):
        lockdet.zero_referred([0.01], [0.0])


def matched(slope, sample):
    return {"as_v_per_rad": slope, "lock_sample_zero_mv": sample}


def test_record_match_known_answer_and_each_side_of_the_limit():
    recorded = dict(matched(0.2, 12.0), tank_vpp_diff=1.0)
    differ = lockdet.record_match(matched(0.203, 11.88), recorded)
    assert differ == {"as_v_per_rad": pytest.approx(1.5), "lock_sample_zero_mv": pytest.approx(-1.0)}
    for found in (matched(0.205, 12.0), matched(0.195, 12.0), matched(0.2, 12.3), matched(0.2, 11.7)):
        with pytest.raises(sim.SimulationError, match="not the recorded"):
            lockdet.record_match(found, recorded)
    assert lockdet.record_match(matched(0.205, 12.0), recorded, 3.0)


def test_record_match_missing_or_garbled_fails():
    recorded = matched(0.2, 12.0)
    for found, theirs in (({"as_v_per_rad": 0.2}, recorded), (matched(float("nan"), 12.0), recorded),
                          (matched(0.2, 12.0), {"as_v_per_rad": 0.2}), (matched(0.2, 12.0), matched(0.2, 0.0))):
        with pytest.raises(sim.SimulationError, match="no .* to compare"):
            lockdet.record_match(found, theirs)


FIGURES = {"tank_vpp_diff": 1.092, "as_v_per_rad": 0.1876, "lock_sample_zero_mv": 12.71}
CORNER_SUMS = {name: record.sha256(name) for name in record.CORNER_SUMS}


def section(corner_name="typ", worst=None, sums=None):
    sums = sums or dict(lockdet.netlist_sums(NETLIST, TEXTS), **CORNER_SUMS)
    found = cases([("10", 0.0, 1, 0.2, 19), ("8p3", 0.5, 1, 0.18, 17)])
    for case in found:
        case.update({"trip": 0.081, "window": (16, 17), "met": True, "cmp_rises": 2})
    found.append({"name": "20", "offset": 1.5, "failed": "ngspice failed in sweep3 | exit 1\nmore"})
    worst = worst or {"8p3": (0.5, 17, 3), "10": (0.0, 19, None), "12p5": (1.5, None, None), "20": (1.0, 0, 5)}
    warm = dict([(lockdet.WARM_PHASE, -2.5)] + [(node, 0.5 + 0.01 * k) for k, (node, _) in
                                                  enumerate(detector.WARM_NODES + detector.WARM_LEVELS)])
    return sums, lockdet.render_section(corner_name, "a" * 40, [], sums, found, worst, "In lock: smoke.", FIGURES,
                                        warm)


def test_record_round_trip_known_answer(tmp_path):
    path = str(tmp_path / "record.md")
    sums, lines = section()
    lockdet.write_record(path, "typ", lines)
    recorded = lockdet.read_record(path, "typ")
    assert recorded["sums"] == sums
    assert recorded["worst"] == {"8p3": (0.5, 17, 3), "10": (0.0, 19, None), "12p5": (1.5, None, None),
                                 "20": (1.0, 0, 5)}
    assert recorded["figures"] == FIGURES
    assert recorded["warm"][lockdet.WARM_PHASE] == pytest.approx(-2.5)
    assert recorded["warm"]["x2.cm"] == pytest.approx(0.5)
    assert recorded["warm"]["x3.xn"] == pytest.approx(0.55)
    assert recorded["warm"]["x0.xqn.t"] == pytest.approx(0.58)
    assert recorded["warm"]["x2.held"] == pytest.approx(0.59)
    assert recorded["warm"]["x3.held"] == pytest.approx(0.60)
    text = open(path).read()
    assert text.startswith("# Lock detector beat sweep\n")
    assert "| 20 MHz | 1.50 | failed: ngspice failed in sweep3 / exit 1 |" in text
    assert "Run on commit " + "a" * 40 in text


def test_record_keeps_other_corners_in_order(tmp_path):
    path = str(tmp_path / "record.md")
    _, ff = section("ff", {"8p3": (1.0, 3, 11), "10": (0.5, 4, None), "12p5": (0.0, 5, 9), "20": (1.5, 6, 1)})
    _, typ = section("typ")
    lockdet.write_record(path, "ff", ff)
    lockdet.write_record(path, "typ", typ)
    lockdet.write_record(path, "typ", typ)
    text = open(path).read()
    assert text.index("## typ") < text.index("## ff")
    assert text.count("## typ") == 1
    assert lockdet.read_record(path, "ff")["worst"]["20"] == (1.5, 6, 1)


def test_record_missing_file_or_corner_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        lockdet.read_record(str(tmp_path / "none.md"), "typ")
    path = str(tmp_path / "record.md")
    lockdet.write_record(path, "typ", section()[1])
    with pytest.raises(sim.SimulationError):
        lockdet.read_record(path, "ss")


@pytest.mark.parametrize("old, new", [
    ("| lockdet | ", "| lockdet | 0"),
    ("| lockdet | ", "| lockdet | xyz"),
    ("| sspd | ", "| vcobuf | "),
    ("| 10 MHz | 0.00 | 19 |", "| 10 MHz | 0.00 | nineteen |"),
    ("| 10 MHz | 0.00 | 19 |", "| 10 MHz | 2.00 | 19 |"),
    ("| 10 MHz | 0.00 | 19 |", "| 10 MHz | 0.00 | 20 |"),
    ("| 10 MHz | 0.00 | 19 |", "| 9 MHz | 0.00 | 19 |"),
    ("| 10 MHz | 0.00 | 19 | none |\n", ""),
    ("| 8.33 MHz | 0.50 | 17 | 3 |", "| 8.33 MHz | 0.50 | 17 | three |"),
    ("| 8.33 MHz | 0.50 | 17 | 3 |", "| 8.33 MHz | 0.50 | 17 | 24 |"),
    ("| 8.33 MHz | 0.50 | 17 | 3 |", "| 8.33 MHz | 0.50 | 17 |"),
    ("| 10 MHz | 0.00 | 19 |", "| 10 MHz | 0.00 | 19"),
    (lockdet.WORST_HEAD + "\n|---|---|---|---|", lockdet.WORST_HEAD),
    (lockdet.SUMS_HEAD, "| netlist | checksum |"),
    ("| as_v_per_rad | 0.1876 |", "| as_v_per_rad | 1.876 |"),
    ("| as_v_per_rad | 0.1876 |", "| as_v_per_rad | n/a |"),
    ("| as_v_per_rad | 0.1876 |", "| a_s | 0.1876 |"),
    ("| as_v_per_rad | 0.1876 |\n", ""),
    ("| as_v_per_rad | 0.1876 |\n", "| as_v_per_rad | 0.1876 |\n| as_v_per_rad | 0.1876 |\n"),
    ("| tank_vpp_diff | 1.092 |", "| tank_vpp_diff | 5.5 |"),
    ("| tank_vpp_diff | 1.092 |\n", ""),
    ("| lock_sample_zero_mv | 12.71 |", "| lock_sample_zero_mv | -12.71 |"),
    ("| lock_sample_zero_mv | 12.71 |", "| lock_sample_zero_mv | 12.71 | mV |"),
    ("| header | ", "| headers | "),
    ("| tank deck | ", "| tank | "),
    ("| constants | ", "| constants | 0"),
    ("| x2.cm | 0.500000 |\n", ""),
    ("| x2.cm | 0.500000 |", "| x2.cm | 0.5 V |"),
    ("| x2.cm | 0.500000 |", "| x2.cm | -0.500000 |"),
    ("| x2.cm | 0.500000 |", "| x2.cm | nan |"),
    ("| x2.cm | 0.500000 |", "| x3.cm | 0.500000 |"),
    ("| x2.cm | 0.500000 |", "| x2.cmx | 0.500000 |"),
    ("| lock_phase_rad | -2.500000 |", "| lock_phase_rad | inf |"),
    ("| x0.xqp.t | 0.570000 |", "| x0.xqp.t | 60.000000 |"),
    ("| x1.in | 0.560000 |", "| x1.in | 2.600000 |"),
    ("| lock_phase_rad | -2.500000 |\n", ""),
    (lockdet.WARM_HEAD, "| warm | value |"),
])
def test_record_garbled_section_fails(tmp_path, old, new):
    path = str(tmp_path / "record.md")
    lockdet.write_record(path, "typ", section()[1])
    text = open(path).read()
    assert old in text
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, 1))
    with pytest.raises(sim.SimulationError):
        lockdet.read_record(path, "typ")


def test_record_corner_twice_fails():
    with pytest.raises(sim.SimulationError):
        record.split_sections("# x\n## typ\na\n## typ\nb\n")


def test_git_commit_names_head_and_changed_files(tmp_path, monkeypatch):
    def git(*words):
        return subprocess.check_output(["git"] + list(words), cwd=str(tmp_path), text=True)
    git("init", "-q")
    (tmp_path / "a.txt").write_text("one\n")
    (tmp_path / "b.txt").write_text("two\n")
    git("add", ".")
    git("-c", "user.name=bench", "-c", "user.email=bench@localhost", "commit", "-qm", "first")
    monkeypatch.setattr(sim, "ROOT", str(tmp_path))
    head = git("rev-parse", "HEAD").strip()
    assert record.git_commit(["a.txt", "b.txt"]) == (head, [])
    (tmp_path / "b.txt").write_text("three\n")
    assert record.git_commit(["a.txt", "b.txt"]) == (head, ["b.txt"])
    assert record.git_commit(["a.txt"]) == (head, [])


def test_git_commit_outside_a_repository_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "ROOT", str(tmp_path))
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(sim.SimulationError):
        record.git_commit(["a.txt"])


# SCHEDULE AND WARM START
def test_schedule_jumps_after_the_last_measured_edge_and_keeps_every_case_phase():
    cases = [("8p3", lockdet.F_REF / 24, 0.5, 0, 24, 2), ("10", lockdet.F_REF / 20, 1.5, 18, 3, 1),
             ("20", lockdet.F_REF / 10, 1.0, 9, 3, 1)]
    segments, corners = lockdet.schedule(cases, 79 * NS, 0.8)
    times = [time for time, _ in corners]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert corners[0] == (79 * NS, 0.8)
    for (name, beat, offset, first, count, settle), segment in zip(cases, segments):
        step = 2 * math.pi * beat * lockdet.T_REF
        for k in range(-settle, count):
            want = (offset + first + k) * step
            got = phase_at(corners, lockdet.sample_edge(segment["index"] + k))
            assert math.remainder(got - want, 2 * math.pi) == pytest.approx(0, abs=1e-9)
    for before, after in zip(segments, segments[1:]):
        jump = before["stop"] - lockdet.T_REF + lockdet.JUMP_AFTER
        assert (jump, pytest.approx(phase_at(corners, jump))) in [(t, p) for t, p in corners]
        assert (after["index"] - after["first"]) % 2 == 0
        assert lockdet.sample_edge(after["index"]) - before["stop"] in (
            pytest.approx(1 * lockdet.T_REF), pytest.approx(2 * lockdet.T_REF))


def test_ci_schedule_takes_the_order_that_ends_soonest():
    worst = {"8p3": (0.5, 22, None), "10": (0.0, 19, 4), "12p5": (0.0, 15, 4), "20": (0.5, 9, 4)}
    segments, _ = lockdet.ci_schedule(worst, 79 * NS)
    cases = {segment["name"]: segment for segment in segments}
    stops = []
    import itertools
    for order in itertools.permutations(["8p3", "10", "12p5", "20"]):
        found, _ = lockdet.schedule([(name, dict(lockdet.BEATS)[name], cases[name]["offset"], cases[name]["first"],
                                      cases[name]["count"], 2 if name == "8p3" else 1) for name in order], 79 * NS)
        stops.append((found[-1]["stop"], order))
    best = min(stop for stop, _ in stops)
    assert segments[-1]["stop"] == pytest.approx(best)
    assert tuple(segment["name"] for segment in segments) == [order for stop, order in stops if stop == best][0]
    assert max(stop for stop, _ in stops) > best + 1 * NS


def test_time_mean_known_ramp_sine_and_span_outside_fails():
    t = [k * 1e-12 for k in range(20001)]
    assert lockdet.time_mean(t, [x * 1e9 for x in t], 2 * NS, 6 * NS) == pytest.approx(4.0)
    sine = [0.52 + 0.2 * math.sin(2 * math.pi * x / (1 * NS)) for x in t]
    assert lockdet.time_mean(t, sine, 3.25 * NS, 13.25 * NS) == pytest.approx(0.52, abs=1e-6)
    assert lockdet.time_mean(t, sine, 3 * NS, 3.5 * NS) == pytest.approx(0.52 + 0.4 / math.pi, abs=1e-5)
    assert lockdet.time_mean(t, sine, 3.5 * NS, 4 * NS) == pytest.approx(0.52 - 0.4 / math.pi, abs=1e-5)
    for start, stop in ((-1 * NS, 5 * NS), (5 * NS, 21 * NS), (6 * NS, 5 * NS)):
        with pytest.raises(sim.SimulationError):
            lockdet.time_mean(t, sine, start, stop)


def lock_waves(shift=0.0):
    """A lock deck's warm nodes: cm at 0.52 V and 0.47 V, SP and SN at 1.65 V with a 0.27 V, 6.4 GHz swing, xp and
    xn following them 1.13 V (sspd) and 1.2 V (replica) lower, REF swinging 0.3 V about 0 V at f_ref with refbuf's
    input at 0.63 V plus 0.9 of it, and vcobuf's thermal nodes at 4.5 and 4.6 K; shift is added from 10 ns on to
    the replica's cm and xp and xn, and to the thermal nodes. CKS0 and CKS1 fall on alternate REF periods from
    1.43 ns, and each held node sits at its sampler's level (0.33 V sspd, 0.35 V the replica, the replica's last
    cycle 0.37 V) plus or minus 5 mV while its bank holds."""
    t = [k * 5e-12 for k in range(24001)]
    swing = [0.27 * math.sin(2 * math.pi * lockdet.F_VCO * x) if x > 1 * NS else 0.0 for x in t]
    late = [shift if x > 10 * NS else 0.0 for x in t]
    w = {"x2.cm": [0.52] * len(t), "x3.cm": [0.47 + d for d in late], "sp": [1.65 + s for s in swing],
         "sn": [1.65 - s for s in swing], "ref": [0.3 * math.sin(2 * math.pi * lockdet.F_REF * x) for x in t],
         "x0.xqp.t": [4.5 + d for d in late], "x0.xqn.t": [4.6 + d for d in late]}
    w["x1.in"] = [0.63 + 0.9 * v for v in w["ref"]]
    phase = [((x - 1.43 * NS) % (2 * lockdet.T_REF)) / lockdet.T_REF for x in t]
    w["cks0"] = [0.0 if p < 1 else 1.2 for p in phase]
    w["cks1"] = [1.2 if p < 1 else 0.0 for p in phase]
    for plus, minus, level in (("vap", "van", 0.33), ("vbp", "vbn", 0.33), ("x3.ha_p", "x3.ha_n", 0.35),
                               ("x3.hb_p", "x3.hb_n", 0.35)):
        last = [0.02 if plus.startswith("x3") and x > 109 * NS else 0.0 for x in t]
        w[plus] = [level + 0.005 + d for d in last]
        w[minus] = [level - 0.005 + d for d in last]
    for bank, drop in (("x2", 1.13), ("x3", 1.2)):
        w[bank + ".xp"] = [v - drop - d for v, d in zip(w["sp"], late)]
        w[bank + ".xn"] = [v - drop + d for v, d in zip(w["sn"], late)]
    return t, w


def test_warm_values_known_nodes_and_phase():
    t, w = lock_waves(0.01)
    warm = lockdet.warm_values(t, w, 119 * NS, 1.234, 1.2)
    assert warm[lockdet.WARM_PHASE] == 1.234
    assert warm["x2.held"] == pytest.approx(0.33, abs=1e-9)
    assert warm["x3.held"] == pytest.approx(0.36, abs=1e-9)
    assert warm["x2.cm"] == pytest.approx(0.52, abs=1e-9)
    assert warm["x3.cm"] == pytest.approx(0.48, abs=1e-6)
    assert warm["x2.xp"] == pytest.approx(0.51, abs=1e-6)
    assert warm["x2.xn"] == pytest.approx(0.53, abs=1e-6)
    assert warm["x3.xp"] == pytest.approx(0.44, abs=1e-6)
    assert warm["x3.xn"] == pytest.approx(0.46, abs=1e-6)
    assert warm["x1.in"] == pytest.approx(0.63, abs=1e-6)
    assert warm["x0.xqp.t"] == pytest.approx(4.51, abs=1e-6)
    assert warm["x0.xqn.t"] == pytest.approx(4.61, abs=1e-6)


def test_warm_values_missing_node_or_short_run_fail():
    t, w = lock_waves()
    del w["sn"]
    with pytest.raises(sim.SimulationError):
        lockdet.warm_values(t, w, 119 * NS, 0.0, 1.2)
    t, w = lock_waves()
    with pytest.raises(sim.SimulationError):
        lockdet.warm_values(t, w, 125 * NS, 0.0, 1.2)
    t, w = lock_waves()
    del w["x3.hb_n"]
    with pytest.raises(sim.SimulationError, match="x3.hb_n"):
        lockdet.warm_values(t, w, 119 * NS, 0.0, 1.2)


WARM = dict([(lockdet.WARM_PHASE, 2.1)] + [(node, 0.5 + 0.01 * k) for k, (node, _) in
                                           enumerate(detector.WARM_NODES + detector.WARM_LEVELS)])


def test_warm_ic_pins_each_node_its_held_nodes_and_the_loop():
    lines = detector.warm_ic(WARM)
    text = " ".join(lines)
    assert all(line.startswith(".ic v(") for line in lines)
    assert "v(x2.cm)=0.500000" in text and "v(x3.xn)=0.550000" in text and "v(x0.xqn.t)=0.580000" in text
    assert "v(vap)=0.590000" in text and "v(van)=0.590000" in text and "v(vbn)=0.590000" in text
    assert "v(x3.ha_p)=0.600000" in text and "v(x3.hb_n)=0.600000" in text
    assert "v(hold_a)=0.000000" in text and "v(phase)=0.000000" in text
    assert text.count("v(") == len(detector.WARM_NODES) + len(detector.WARM_HELD) + 3
    with pytest.raises(sim.SimulationError):
        detector.warm_ic({key: value for key, value in WARM.items() if key != "x2.xp"})
    with pytest.raises(sim.SimulationError):
        detector.warm_ic({key: value for key, value in WARM.items() if key != "x3.held"})


def test_pinned_op_fails_on_a_transient_operating_point():
    lockdet.pinned_op("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    with pytest.raises(sim.SimulationError):
        lockdet.pinned_op("Warning: source stepping failed\nNote: Transient op started\n")


def test_reuse_deck_copies_only_the_same_deck_and_fails_on_a_failed_run(tmp_path):
    earlier, now = tmp_path / "earlier", tmp_path / "now"
    (earlier / "sweep0").mkdir(parents=True)
    (earlier / "sweep0" / "deck.sp").write_text("* title\n.include /old/cells.spice\nR1 a 0 1k\n.end\n")
    (earlier / "sweep0" / "ngspice.log").write_text("Total analysis time (seconds) = 3\n")
    (earlier / "sweep0" / "sweep0.txt").write_text("0 1\n")
    same = (str(now / "sweep0"), "* title\n.include /new/cells.spice\nR1 a 0 1k\n.end\n")
    assert lockdet.reuse_deck(same, str(earlier))
    assert (now / "sweep0" / "sweep0.txt").read_text() == "0 1\n"
    assert not lockdet.reuse_deck((str(now / "sweep0"), "* title\nR1 a 0 2k\n.end\n"), str(earlier))
    assert not lockdet.reuse_deck((str(now / "lock"), "* title\n"), str(earlier))
    reused = []
    assert lockdet.run_or_error(same, str(earlier), reused) is None and reused == ["sweep0"]
    (earlier / "sweep0" / "ngspice.log").write_text("Error: timestep too small\n")
    with pytest.raises(sim.SimulationError):
        lockdet.reuse_deck(same, str(earlier))



def test_check_reuse_needs_the_same_header_and_covered_blocks(tmp_path):
    now, earlier = tmp_path / "now", tmp_path / "earlier"
    for folder in (now, earlier):
        folder.mkdir()
        (folder / "header.spice").write_text("* typ\n.temp 27\n")
        (folder / "cells.spice").write_text(NETLIST)
    corner = types.SimpleNamespace(header=str(now / "header.spice"), netlist=str(now / "cells.spice"))
    lockdet.check_reuse(corner, str(earlier))
    (earlier / "cells.spice").write_text(NETLIST + ".subckt other A\n.ends other\n")
    lockdet.check_reuse(corner, str(earlier))
    (earlier / "cells.spice").write_text(NETLIST.replace("Nx=1", "Nx=2"))
    with pytest.raises(sim.SimulationError, match="vcobuf"):
        lockdet.check_reuse(corner, str(earlier))
    (earlier / "cells.spice").write_text(NETLIST)
    (earlier / "header.spice").write_text("* ss\n.temp 125\n")
    with pytest.raises(sim.SimulationError, match="header"):
        lockdet.check_reuse(corner, str(earlier))
    (earlier / "header.spice").unlink()
    with pytest.raises(sim.SimulationError):
        lockdet.check_reuse(corner, str(earlier))


# THE CHECK ON A RUN
def test_check_passes_an_unchanged_run_in_another_folder_and_fails_each_change(tmp_path, place):
    path = str(tmp_path / "record.md")
    sweep = place(run(str(tmp_path), "lockdet-sweep-ss", netlist=NETLIST))
    sums = lockdet.current_sums(sweep)
    assert set(sums) == set(lockdet.SUMMED)
    lockdet.write_record(path, "ss", section("ss", sums=sums)[1])
    recorded = lockdet.read_record(path, "ss")["sums"]
    lockdet.check_sums(recorded, lockdet.current_sums(place(run(str(tmp_path), "tally-lock", netlist=NETLIST))), "ss")

    warm = place(run(str(tmp_path), "warm", temp=27, netlist=NETLIST))
    with pytest.raises(sim.SimulationError, match="header no longer match"):
        lockdet.check_sums(recorded, lockdet.current_sums(warm), "ss")
    typical = place(run(str(tmp_path), "typical", process="tt", netlist=NETLIST))
    with pytest.raises(sim.SimulationError, match="header, models no longer match"):
        lockdet.check_sums(recorded, lockdet.current_sums(typical), "ss")
    oscillator = NETLIST.replace(".subckt vco A B\nC1 A B 1f", ".subckt vco A B\nC1 A B 1.1f")
    with pytest.raises(sim.SimulationError, match="vco no longer match"):
        lockdet.check_sums(recorded, lockdet.current_sums(place(run(str(tmp_path), "vco", netlist=oscillator))),
                           "ss")
    supply = NETLIST.replace(".subckt ldo A B\nC1 A B 1f", ".subckt ldo A B\nC1 A B 2f")
    with pytest.raises(sim.SimulationError, match="ldo no longer match"):
        lockdet.check_sums(recorded, lockdet.current_sums(place(run(str(tmp_path), "ldo", netlist=supply))), "ss")


def test_the_committed_record_reads():
    recorded = lockdet.read_record(lockdet.RECORD, "typ")
    assert set(recorded["sums"]) == set(lockdet.SUMMED)
    assert set(recorded["figures"]) == set(lockdet.FIGURES)
