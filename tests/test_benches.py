import math
import os
import sys
import types

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import divchain  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
import top  # noqa: E402
import tap  # noqa: E402
import testbench  # noqa: E402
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
    assert top.interpolate_crossing([0.5, 1.0, 1.5], [6.2e9, 6.4e9, 6.6e9], 6.5e9) == pytest.approx(1.25)
    assert top.interpolate_crossing([0.5, 1.0, 1.5], [6.6e9, 6.4e9, 6.2e9], 6.5e9) == pytest.approx(0.75)
    assert top.interpolate_crossing([0.5, 1.0], [6.2e9, 6.3e9], 6.4e9) is None


def test_vco_crossing_frequency_and_no_oscillation():
    times = [k * 1e-12 for k in range(4000)]
    values = [math.sin(2 * math.pi * 6.4e9 * t + 0.3) for t in times]
    assert top.crossing_frequency(times, values, 1e-9) == pytest.approx(6.4e9, rel=1e-5)
    with pytest.raises(sim.SimulationError):
        top.crossing_frequency(times, [0.01] * len(times), 0.0)


def test_vco_cubic_crossings_on_the_bench_grid():
    times = [k * 3e-12 for k in range(700)]
    for phase in (0.0, 0.3, 1.1, 2.9):
        values = [0.5 * math.sin(2 * math.pi * 6.4e9 * t + phase) + 0.1 * math.sin(4 * math.pi * 6.4e9 * t)
                  for t in times]
        frequency = top.crossing_frequency(times, values, 0.2e-9, 1.2e-9)
        assert frequency == pytest.approx(6.4e9, rel=1e-6)
        line = [t for t in measure.crossings(times, values, 0.0, True) if 0.2e-9 <= t <= 1.2e-9][:5]
        assert abs(frequency - 6.4e9) < abs(4 / (line[-1] - line[0]) - 6.4e9) / 10
    for x in (0.4, 1.7):
        assert measure.cubic_value([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 8.0, 27.0], x) == pytest.approx((x ** 3, 3 * x ** 2))


def test_vco_frequency_over_an_even_count_of_alternating_periods():
    long_period, short_period = 160e-12, 152e-12
    edges, t = [], 0.0
    for k in range(12):
        edges.append(t)
        t += long_period if k % 2 == 0 else short_period
    times = [k * 0.5e-12 for k in range(int(t / 0.5e-12))]
    values = []
    for time in times:
        k = max(i for i, edge in enumerate(edges) if edge <= time)
        period = long_period if k % 2 == 0 else short_period
        values.append(math.sin(2 * math.pi * (time - edges[k]) / period))
    mean = 2 / (long_period + short_period)
    for stop in (edges[7] + 10e-12, edges[8] + 10e-12):
        assert top.crossing_frequency(times, values, edges[1] - 10e-12, stop) == pytest.approx(mean, rel=1e-4)


def test_rising_zeros_refuse_garbled_input():
    with pytest.raises(sim.SimulationError):
        measure.rising_zeros([0.0, 1.0, 2.0], [0.0, 1.0])
    with pytest.raises(sim.SimulationError):
        measure.rising_zeros([0.0, 1.0, 2.0, 3.0], [-1.0, float("nan"), 1.0, 2.0])


def test_vco_nearest_crossing_inside_extended_and_flat():
    assert top.nearest_crossing([1.0, 1.1], [6.39e9, 6.41e9], 6.4e9) == pytest.approx(1.05)
    assert top.nearest_crossing([1.0, 1.1], [6.38e9, 6.39e9], 6.4e9) == pytest.approx(1.2)
    assert top.nearest_crossing([1.0, 1.1], [6.41e9, 6.42e9], 6.4e9) == pytest.approx(0.9)
    assert top.nearest_crossing([1.0, 1.1], [6.41e9, 6.405e9], 6.4e9) == pytest.approx(1.2)
    with pytest.raises(sim.SimulationError):
        top.nearest_crossing([1.0, 1.1], [6.41e9, 6.41e9], 6.4e9)


def test_vco_spans_take_the_larger_step_both_orders():
    ranges = {band: (6.0e9 + 100e6 * (7 - band), 6.16e9 + 100e6 * (7 - band)) for band in range(8)}
    steps = [100e6, 150e6] + [100e6] * 5
    spans = vco.spans_in_steps(ranges, steps)
    assert spans[0] == pytest.approx(1.6)
    assert spans[1] == pytest.approx(160 / 150)
    assert spans[2] == pytest.approx(160 / 150)
    swapped = vco.spans_in_steps(ranges, [150e6, 100e6] + [100e6] * 5)
    assert swapped[0] == pytest.approx(160 / 150)
    assert swapped[1] == pytest.approx(160 / 150)
    assert swapped[2] == pytest.approx(1.6)


def test_vco_window_is_vimon_worst_case():
    assert top.WINDOW_LOW == pytest.approx(0.63)
    assert top.WINDOW_HIGH == pytest.approx(1.87)
    assert top.sweep_grid() == pytest.approx([0.63, 0.63 + 1.24 / 3, 0.63 + 2.48 / 3, 1.87])


def test_vco_schedule_steps_between_windows():
    assert top.window_starts(3) == pytest.approx([2.0, 4.0, 6.0])
    assert top.staircase([0.63, 1.87]) == "PWL(0 0.63 3n 0.63 3.1n 1.87)"
    assert top.staircase([1.25]) == "PWL(0 1.25)"
    assert top.stop_ns(2) == pytest.approx(5.0)
    assert top.window_starts(2, 1.5) == pytest.approx([1.5, 3.5])
    for k, start in enumerate(top.window_starts(4)[1:], 1):
        step = top.window_starts(4)[k - 1] + top.WINDOW_NS
        assert start - step == pytest.approx(top.STEP_SETTLE_NS)


def test_vco_deck_has_the_real_loads_and_the_loop_options():
    corner = types.SimpleNamespace(name="typ", header="h.spice", netlist="c.spice", vdd=1.2, vddh=3.3)
    text = top.oscillator_deck(corner, 3, [(0.63, 1.25), (1.87, 1.25)], "klu")
    lines = text.splitlines()
    for line in ("XBUF vregl 0 tp tn sp sn vcobuf", "XSSPD vdd 0 sp sn cks0 cks1 vap van vbp vbn sspd",
                 "XLOCK vdd 0 sp sn cks0 cks1 hap han hbp hbn sspd", "CHAP hap 0 5f", "CHBN hbn 0 5f",
                 "VCKS0 cks0 0 1.2", "VCKS1 cks1 0 0", "XDIV vregl 0 tp tn ip in qp qn tapp tapn ibd div2q",
                 "XSPINEI vregl 0 ip in ckip ckin ibsi spinebuf", "XSPINEQ vregl 0 qp qn ckqp ckqn ibsq spinebuf",
                 "XDIVH1 vregl 0 tapp tapn h1p h1n enh ibh1 div2h", "C_WH1P h1p 0 3f",
                 "VSUP_VCO vsup 0 2.5", "RSUP_VCO vsup vreg 0.5", "VSUP_LOAD vsupl 0 2.5", "RSUP_LOAD vsupl vregl 0.5",
                 "XBGR vddh 0 vdd vbg ibt ibd ibsi ibsq ib4 ib5 ibh1 ib7 bgr", "RIB4 ib4 0 18k", "RIB5 ib5 0 18k",
                 "RIB7 ib7 0 18k", "VDD vdd 0 1.2",
                 "VENH enh 0 0", "VB2 b2 0 0.0", "VB1 b1 0 2.5", "VB0 b0 0 2.5",
                 "VVI vi 0 PWL(0 0.63 3n 0.63 3.1n 1.87)", "IKICK tp tn pulse(0 5.0m 0 10p 10p 50p 1)",
                 ".options method=trap rshunt=1e12 abstol=1e-10 vntol=1e-5", ".tran 3.0p 5.01n 0 3.0p",
                 "wrdata tank.txt vd vs v(sp) ivco"):
        assert line in lines
    assert not [line for line in lines if "refbuf" in line or "lockdet" in line or line.startswith("XDIVH2")]
    assert not [line for line in lines if line.startswith("I") and not line.startswith("IKICK ")]


def write_tank(folder, amplitude, stop=3.6e-9, step=3e-12):
    rows = []
    for k in range(int(stop / step) + 1):
        t = k * step
        values = [amplitude * math.sin(2 * math.pi * 6.4e9 * t), 0.3 * math.sin(2 * math.pi * 6.4e9 * t), 1.68,
                  3.1e-3]
        rows.append(" ".join("%.9e %.9e" % (t, v) for v in values))
    (folder / "tank.txt").write_text("\n".join(rows) + "\n")


def test_vco_read_deck_known_window_dead_tank_and_short_run(tmp_path):
    corner = types.SimpleNamespace(vdd=1.2)
    write_tank(tmp_path, 0.5)
    (point,) = top.read_deck(str(tmp_path), corner, 3, [(1.3, 1.25)])
    assert point["f_hz"] == pytest.approx(6.4e9, rel=1e-6)
    assert point["vpp"] == pytest.approx(1.0, rel=0.01)
    assert point["itail_ma"] == pytest.approx(3.1)
    assert point["out_dc"] == pytest.approx(1.68)
    assert point["out_vpp"] == pytest.approx(0.6, rel=0.01)
    write_tank(tmp_path, 0.5e-3)
    with pytest.raises(sim.SimulationError):
        top.read_deck(str(tmp_path), corner, 3, [(1.3, 1.25)])
    write_tank(tmp_path, 0.5, stop=2.8e-9)
    with pytest.raises(sim.SimulationError, match="stopped"):
        top.read_deck(str(tmp_path), corner, 3, [(1.3, 1.25)])
    write_tank(tmp_path, 0.5, stop=5.1e-9)
    assert len(top.read_deck(str(tmp_path), corner, 3, [(1.3, 1.25), (1.4, 1.25)])) == 2
    with pytest.raises(sim.SimulationError, match="stopped"):
        top.read_deck(str(tmp_path), corner, 3, [(1.3, 1.25)] * 3)
    (tmp_path / "tank.txt").write_text("0 1 2\n")
    with pytest.raises(sim.SimulationError):
        top.read_deck(str(tmp_path), corner, 3, [(1.3, 1.25)])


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
    assert testbench.read_score("x\nreset_unknowns = 2\n44 passed, 1 failed\n") == (2, 44, 1)
    with pytest.raises(sim.SimulationError):
        testbench.read_score("reset_unknowns = 0\n45 passed\n")
    with pytest.raises(sim.SimulationError):
        testbench.read_score("45 passed, 0 failed\n")
    with pytest.raises(sim.SimulationError):
        testbench.read_score("")


def test_logic_trace_known_garbled_and_other_mode():
    import logic
    line = "%d 00000100011000000000000 0"
    text = "\n".join(line % n for n in (1, 2, 3)) + "\nunknowns = 0\ntrace low_from_start failures = 1\n"
    cycles, failed, unknowns = logic.read_trace(text, "low_from_start")
    assert (len(cycles), failed, unknowns) == (3, 1, 0)
    unknown = "1 0000010001x000000000000 0\nunknowns = 4\ntrace low_from_start failures = 0\n"
    assert logic.read_trace(unknown, "low_from_start")[2] == 4
    with pytest.raises(sim.SimulationError):
        logic.read_trace(text, "pulse_from_start")
    with pytest.raises(sim.SimulationError):
        logic.read_trace("unknowns = 0\ntrace low_from_start failures = 0\n", "low_from_start")
    with pytest.raises(sim.SimulationError):
        logic.read_trace(text.replace("unknowns = 0\n", ""), "low_from_start")


def test_logic_trace_mismatches_counts_differences_and_missing_cycles():
    import logic
    first = ["1 a", "2 b", "3 c"]
    assert logic.trace_mismatches(first, list(first)) == 0
    assert logic.trace_mismatches(first, ["1 a", "2 x", "3 c"]) == 1
    assert logic.trace_mismatches(first, first[:1]) == 2
    assert logic.trace_mismatches(first[:1], first) == 2


def test_logic_lock_time_known_and_missing():
    assert testbench.read_lock_time("cold start: bank 3\nlock_time_us = 11.635\ncase cold failures = 0\n") == 11.635
    with pytest.raises(sim.SimulationError):
        testbench.read_lock_time("case cold failures = 0\n")
    with pytest.raises(sim.SimulationError):
        testbench.read_lock_time("lock_time_us = 1\nlock_time_us = 2\n")


def test_logic_bent_bands_span_and_placement():
    import logic
    design = testbench.read_params(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                                "tests", "cases", "plant_design.params"))
    for k in logic.BENT_SKEWS:
        for placement in (0.0, 0.3):
            pairs = logic.bent(design, k, placement)
            band = logic.band_points(pairs, logic.LOCK_BAND)
            v_lo, v_hi = band[1][0], band[-2][0]
            span = logic.f_at(band, v_hi) - logic.f_at(band, v_lo)
            assert span == pytest.approx(1.2 * logic.BENT_STEP_HZ, rel=1e-6)
            middle = logic.f_at(band, 0.5 * (v_lo + v_hi))
            assert middle == pytest.approx(logic.F_TARGET + placement * logic.BENT_STEP_HZ, abs=1e3)
            upper = logic.band_points(pairs, logic.LOCK_BAND - 1)
            assert upper[0][1] - band[0][1] == pytest.approx(logic.BENT_STEP_HZ, abs=1e3)
            slopes = [(f1 - f0) / (v1 - v0) for (v0, f0), (v1, f1) in zip(band, band[1:])]
            assert all(slope > 0 for slope in slopes)
    with pytest.raises(sim.SimulationError):
        logic.f_at(band, 3.0)


def test_logic_worst_lock_latest_in_both_orders_and_none():
    import logic
    assert logic.worst_lock({"grid_ss_at_+0.5": 17.5, "cold_start": 11.8}) == ("grid_ss_at_+0.5", 17.5)
    assert logic.worst_lock({"cold_start": 17.5, "grid_ss_at_+0.5": 11.8}) == ("cold_start", 17.5)
    with pytest.raises(sim.SimulationError):
        logic.worst_lock({})


def test_logic_straight_bands_step_span_and_placement():
    import logic
    design = testbench.read_params(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                                "tests", "cases", "plant_design.params"))
    step = 114e6
    for placement in (-0.5, 0.3):
        pairs = logic.straight(design, step, 1.2, placement)
        band = logic.band_points(pairs, logic.LOCK_BAND)
        assert [v for v, _ in band] == pytest.approx([0.63, 1.87])
        assert band[1][1] - band[0][1] == pytest.approx(1.2 * step, rel=1e-6)
        assert logic.f_at(band, 1.25) == pytest.approx(logic.F_TARGET - placement * step, abs=1e3)
        upper = logic.band_points(pairs, logic.LOCK_BAND - 1)
        assert upper[0][1] - band[0][1] == pytest.approx(step, abs=1e3)
        assert [n for n, _ in pairs].count("osc_points_%d" % logic.LOCK_BAND) == 1
    edge = logic.vi_for(logic.band_points(logic.straight(design, step, 1.2, 0.5), logic.LOCK_BAND), logic.F_TARGET)
    assert edge == pytest.approx(1.25 + 0.5 / 1.2 * 1.24, abs=1e-4)


def divided_edges(ratio_pattern, input_period, count, start=1e-9):
    edges, t = [], start
    for k in range(count):
        edges.append(t)
        t += ratio_pattern[k % len(ratio_pattern)] * input_period
    return edges


@pytest.mark.parametrize("nominal, actual", [(32, 31), (32, 32), (32, 33), (64, 63), (64, 64), (64, 65)])
def test_divchain_ratio_tells_neighbours_apart(nominal, actual):
    input_period = 1 / 7.2e9
    edges = divided_edges([actual], input_period, 20)
    window = 384 * input_period
    error = divchain.ratio_error(edges, input_period, nominal, window, 5e-9)
    assert error == pytest.approx(abs(actual - nominal), abs=1e-6)
    counted = divchain.count_error(edges, nominal * input_period, window, 5e-9)
    assert counted <= 1


def test_divchain_ratio_catches_alternating_intervals_and_half_rate():
    input_period = 1 / 5.8e9
    window = 384 * input_period
    alternating = divided_edges([31, 33], input_period, 20)
    assert divchain.ratio_error(alternating, input_period, 32, window, 5e-9) == pytest.approx(1.0, abs=0.1)
    assert divchain.ratio_error(divided_edges([64], input_period, 12), input_period, 32, window, 5e-9) \
        == pytest.approx(32.0, abs=1e-6)


def test_divchain_ratio_from_waveform_edges():
    input_period = 1 / 7.2e9
    times, values = square(31 * input_period, 0.5, 120e-9, 2e-12, delay=1e-9, high=1.2)
    edges = divchain.rising_edges(times, values, 0.36, 0.84)
    assert divchain.ratio_error(edges, input_period, 31, 384 * input_period, 5e-9) < 0.05
    assert divchain.ratio_error(edges, input_period, 32, 384 * input_period, 5e-9) == pytest.approx(1.0, abs=0.05)


def test_divchain_run_covers_the_latest_window_at_the_step_limit(tmp_path):
    corner = types.SimpleNamespace(name="typ", header="h.spice", netlist="c.spice", vdd=1.2, vddh=3.3)
    for fin in divchain.RUNS.values():
        period = 1 / fin
        text = divchain.deck(corner, fin, str(tmp_path))
        (line,) = [line for line in text.splitlines() if line.startswith("tran ")]
        stop, step_limit = float(line.split()[2]), float(line.split()[4])
        assert step_limit == pytest.approx(period / 20, rel=1e-3)
        for ratio in (32, 64):
            latest_first = divchain.SETTLE + ratio * period * 0.999
            closing = latest_first - ratio * period / 2 + divchain.WINDOW_CYCLES * period
            assert closing < stop - 3 * period
        assert stop < divchain.SETTLE + 424 * period


def test_divchain_ratio_too_few_edges_or_none_fails():
    input_period = 1 / 7.2e9
    window = 384 * input_period
    with pytest.raises(sim.SimulationError):
        divchain.ratio_error(divided_edges([64], input_period, 3), input_period, 64, window, 5e-9)
    with pytest.raises(sim.SimulationError):
        divchain.ratio_error([], input_period, 32, window, 5e-9)
    with pytest.raises(sim.SimulationError):
        divchain.ratio_error([6e-9, float("nan"), 15e-9, 20e-9], input_period, 32, window, 5e-9)


def quadrature(i_marks, q_marks, cycles=6, period=1 / 3.2e9, start=0.1e-9):
    """Crossing lists from the degrees of I falling within each cycle and of Q rising and falling."""
    i_rising = [start + k * period for k in range(cycles)]
    i_falling = [start + (k + i_marks / 360.0) * period for k in range(cycles)]
    q_rising = [start + (k + q_marks[0] / 360.0) * period for k in range(cycles)]
    q_falling = [start + (k + q_marks[1] / 360.0) * period for k in range(cycles)]
    return i_rising, i_falling, q_rising, q_falling


def test_tap_intervals_known_answer_and_sign_in_both_orders():
    errors = tap.interval_errors(*quadrature(182.0, (93.0, 271.0)))
    assert errors == pytest.approx([3.0, 1.0, -1.0, 1.0], abs=1e-6)
    assert measure.farthest(errors) == pytest.approx(3.0, abs=1e-6)
    errors = tap.interval_errors(*quadrature(178.0, (87.0, 269.0)))
    assert errors == pytest.approx([-3.0, -1.0, 1.0, -1.0], abs=1e-6)
    assert measure.farthest(errors) == pytest.approx(-3.0, abs=1e-6)
    errors = tap.interval_errors(*quadrature(178.0, (90.0, 267.0)))
    assert errors == pytest.approx([0.0, 2.0, -1.0, -3.0], abs=1e-6)
    assert measure.farthest(errors) == pytest.approx(-3.0, abs=1e-6)


def test_tap_intervals_skewed_q_duty_reads_off():
    errors = tap.interval_errors(*quadrature(180.0, (90.0, 90.0 + 0.519 * 360.0)))
    assert errors == pytest.approx([0.0, 0.0, 6.84, 6.84], abs=0.01)
    assert measure.farthest(errors) == pytest.approx(6.84, abs=0.01)


def test_tap_intervals_swapped_order_reads_off():
    times = [k * 0.5e-12 for k in range(8000)]
    i_wave = [math.sin(2 * math.pi * 3.2e9 * t) for t in times]
    lagging = [math.sin(2 * math.pi * 3.2e9 * t - math.radians(92.0)) for t in times]
    leading = [math.sin(2 * math.pi * 3.2e9 * t + math.radians(88.0)) for t in times]
    i_rising, i_falling = tap.crossings(times, i_wave)
    errors = tap.interval_errors(i_rising, i_falling, *tap.crossings(times, lagging))
    assert errors == pytest.approx([2.0, 2.0, 2.0, 2.0], abs=0.05)
    errors = tap.interval_errors(i_rising, i_falling, *tap.crossings(times, leading))
    assert measure.farthest(errors) == pytest.approx(182.0, abs=0.05)
    early = [math.sin(2 * math.pi * 3.2e9 * t - math.radians(88.0)) for t in times]
    errors = tap.interval_errors(i_rising, i_falling, *tap.crossings(times, early))
    assert errors == pytest.approx([-2.0, -2.0, -2.0, -2.0], abs=0.05)


def test_tap_intervals_missing_crossings_fail():
    i_rising, i_falling, q_rising, q_falling = quadrature(180.0, (90.0, 270.0))
    with pytest.raises(sim.SimulationError):
        tap.interval_errors(i_rising[:2], i_falling, q_rising, q_falling)
    with pytest.raises(sim.SimulationError):
        tap.interval_errors(i_rising, i_falling, q_rising, [])
    with pytest.raises(sim.SimulationError):
        tap.interval_errors(i_rising, i_falling[:1], q_rising, q_falling)


def test_fllacq_settle_known_decay():
    import fllacq
    times = [k * 1e-9 for k in range(6001)]
    decay = [50e6 * math.exp(-t / 0.5e-6) for t in times]
    assert fllacq.settle_time(times, decay, 1e6) == pytest.approx(0.5e-6 * math.log(50), abs=2e-9)
    ringing = [-v * math.cos(2 * math.pi * 1e6 * t) for t, v in zip(times, decay)]
    assert fllacq.settle_time(times, ringing, 1e6) < 0.5e-6 * math.log(50) + 2e-9


def test_fllacq_limit_cycle_does_not_read_settled():
    import fllacq
    times = [k * 1e-9 for k in range(6001)]
    cycle = [2e6 * math.sin(2 * math.pi * t / 3.8e-6) for t in times]
    assert abs(cycle[-1]) < 1e6
    assert fllacq.settle_time(times, cycle, 1e6) > 5e-6
    with pytest.raises(sim.SimulationError):
        fllacq.settle_time(times[:5000], cycle[:5000], 1e6)


def test_fllacq_settle_missing_or_unequal_input_fails():
    import fllacq
    with pytest.raises(sim.SimulationError):
        fllacq.settle_time([], [], 1e6)
    with pytest.raises(sim.SimulationError):
        fllacq.settle_time([0.0, 1e-9, 2e-9], [0.0, 0.0], 1e6)
    with pytest.raises(sim.SimulationError):
        fllacq.settle_time([0.0, 1e-9], [0.0, float("nan")], 1e6)

def test_fllacq_vreg_carries_the_ldo_output_capacitor():
    import fllacq
    corner = types.SimpleNamespace(vdd=1.2, vddh=3.3, header="header.spice", netlist="cells.spice")
    deck = fllacq.acquisition_deck(corner, (6.4e9, 160e6, 0.0, 0.0), 1.0)
    plates = [line.split()[1:] for line in deck.splitlines() if line.startswith("XCO")]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "analog", "ldo.spice")) as handle:
        ldo = [line.split(";")[0].split()[1:] for line in handle if line.startswith("XCO")]
    assert len(plates) == len(ldo) == 8
    assert all(p[0] == "vreg" and p[1] == "0" and p[2:] == q[2:] for p, q in zip(plates, ldo))


def test_logic_case_score_known_other_case_and_missing():
    log = "12.0 ns: ST_LDO\nFAIL cold at 5.0 ns: x\ncase cold failures = 2\nbench.sv:1: $finish called\n"
    assert testbench.read_case(log, "cold") == 2
    assert testbench.read_case("case warm failures = 0\n", "warm") == 0
    with pytest.raises(sim.SimulationError):
        testbench.read_case(log, "warm")
    with pytest.raises(sim.SimulationError):
        testbench.read_case("case cold failures = 0\ncase cold failures = 1\n", "cold")
    with pytest.raises(sim.SimulationError):
        testbench.read_case("FAIL cold at 5.0 ns: x\n", "cold")


def test_logic_params_read_and_garbled(tmp_path):
    path = tmp_path / "plant.params"
    path.write_text("osc_points_0 2\n\nosc_f_0_0 6.3e9\n")
    assert testbench.read_params(str(path)) == [("osc_points_0", "2"), ("osc_f_0_0", "6.3e9")]
    path.write_text("osc_points_0 2 3\n")
    with pytest.raises(sim.SimulationError):
        testbench.read_params(str(path))
    path.write_text("osc_points_0 two\n")
    with pytest.raises(sim.SimulationError):
        testbench.read_params(str(path))


def test_logic_vi_for_both_slopes_and_outside():
    import logic
    assert logic.vi_for([(0.6, 6.3e9), (1.8, 6.5e9)], 6.4e9) == pytest.approx(1.2)
    assert logic.vi_for([(0.6, 6.5e9), (1.8, 6.3e9)], 6.35e9) == pytest.approx(1.5)
    assert logic.vi_for([(0.6, 6.3e9), (1.0, 6.35e9), (1.8, 6.55e9)], 6.45e9) == pytest.approx(1.4)
    assert logic.vi_for([(0.6, 6.3e9), (1.8, 6.5e9)], 6.6e9) is None


def test_the_late_pg_case_comes_after_the_ldo_time_out():
    import logic
    import re
    with open(os.path.join(sim.ROOT, "rtl", "tally_pkg.sv")) as handle:
        found = re.findall(r"localparam int LDO_TIMEOUT\s*=\s*(\d+);", handle.read())
    assert len(found) == 1
    assert logic.PG_LATE_S > int(found[0]) * 10e-9


def test_logic_shifted_moves_only_band_frequencies():
    import logic
    pairs = [("osc_vi_0_0", "0.63"), ("osc_f_0_0", "6.4e9"), ("osc_f_7_1", "6.0e9"), ("ldo_pg_delay", "2e-06")]
    moved = dict(logic.shifted(pairs, 25e6, {"ldo_pg_delay": 8e-6}))
    assert float(moved["osc_f_0_0"]) == pytest.approx(6.425e9)
    assert float(moved["osc_f_7_1"]) == pytest.approx(6.025e9)
    assert float(moved["osc_vi_0_0"]) == pytest.approx(0.63)
    assert float(moved["ldo_pg_delay"]) == pytest.approx(8e-6)
    down = dict(logic.shifted(pairs, -25e6))
    assert float(down["osc_f_0_0"]) == pytest.approx(6.375e9)
