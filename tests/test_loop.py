import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import loop  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
import top  # noqa: E402


def tank_crossings(frequency, stop):
    return [k / frequency for k in range(int(stop * frequency) + 1)]


def test_value_at_known_line_and_outside():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, 6.0]
    assert loop.value_at(times, values, 1.5) == pytest.approx(4.0)
    assert loop.value_at(times, values, 1.0) == 2.0
    with pytest.raises(sim.SimulationError):
        loop.value_at(times, values, 2.5)


def test_line_fit_known_line_and_degenerate_input():
    slope, intercept = loop.line_fit([1.0, 2.0, 3.0, 4.0], [1.0, -1.0, -3.0, -5.0])
    assert slope == pytest.approx(-2.0)
    assert intercept == pytest.approx(3.0)
    with pytest.raises(sim.SimulationError):
        loop.line_fit([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(sim.SimulationError):
        loop.line_fit([1.0, 2.0, 3.0], [0.0, 1.0])


def test_tank_cycles_32_and_a_factor_of_two():
    instants = [1e-9 + k * loop.T_REF for k in range(11)]
    assert loop.tank_cycles(tank_crossings(6.4e9, 60e-9), instants) == pytest.approx([32.0] * 10)
    assert loop.tank_cycles(tank_crossings(3.2e9, 60e-9), instants) == pytest.approx([16.0] * 10)
    with pytest.raises(sim.SimulationError):
        loop.tank_cycles(tank_crossings(6.4e9, 30e-9), instants)
    with pytest.raises(sim.SimulationError):
        loop.tank_cycles(tank_crossings(6.4e9, 60e-9), instants[:1])


def test_tank_cycles_with_a_crossing_across_an_instant():
    # 1 MHz slow: the sampled phase falls through zero, and the plain crossing count reads 31 once.
    frequency = 6.4e9 - 1e6
    instants = [(k * 32 + 0.02) / 6.4e9 for k in range(1, 12)]
    cycles = loop.tank_cycles(tank_crossings(frequency, 60e-9), instants)
    assert cycles == pytest.approx([32 * frequency / 6.4e9] * 10, abs=1e-6)
    assert [round(c) for c in cycles] == [32] * 10


def decaying(start, lock_point, steps=11, ratio=0.85):
    return [lock_point + (start - lock_point) * ratio ** k for k in range(steps)]


def test_correction_lock_point_and_pump_slope_from_either_side():
    for start in (300.0, 260.0):
        phases = decaying(start, 280.0)
        samples = [-0.003 * (p - 280.0) for p in phases]
        pump = [1.25 - 0.002 * (p - 280.0) for p in phases]
        found = loop.correction(phases, samples, pump)
        assert found["lock_point"] == pytest.approx(280.0)
        assert found["errors"][0] == pytest.approx(start - 280.0)
        assert found["gain_v_per_deg"] == pytest.approx(-0.003)
        assert found["pump_slope"] == pytest.approx(-0.002)


def test_correction_pump_of_the_wrong_sign():
    phases = decaying(300.0, 280.0)
    samples = [-0.003 * (p - 280.0) for p in phases]
    pump = [1.25 + 0.002 * (p - 280.0) for p in phases]
    assert loop.correction(phases, samples, pump)["pump_slope"] == pytest.approx(0.002)


def test_correction_lock_point_with_a_sampler_offset():
    phases = decaying(300.0, 280.0)
    samples = [0.003 * (p - 280.0) - 0.006 for p in phases]
    found = loop.correction(phases, samples, [1.25] * len(phases))
    assert found["lock_point"] == pytest.approx(282.0)
    assert found["gain_v_per_deg"] == pytest.approx(0.003)


def test_correction_too_close_to_lock_or_missing_samples_fails():
    phases = decaying(282.0, 280.0)
    with pytest.raises(sim.SimulationError):
        loop.correction(phases, [0.003 * (p - 280.0) for p in phases], [1.25] * len(phases))
    phases = decaying(300.0, 280.0)
    with pytest.raises(sim.SimulationError):
        loop.correction(phases, [0.003 * (p - 280.0) for p in phases][:-1], [1.25] * len(phases))


def stand_in_frequency(fitted, vi, vp, vreg):
    return (fitted["f_top"] + fitted["k_i"] * (vi - vreg + 1.25) + fitted["k_p"] * (vp - vreg + 1.25))


def test_oscillator_fit_gives_the_preset_decks_frequency_there():
    band = {"vi": 1.40, "ki_hz_per_v": 150e6, "kp_hz_per_v": 40e6, "amplitude_v": 1.1, "itail_ma": 3.2}
    preset = {"vi": 1.44, "f_hz": 6.394e9, "vreg": 2.517, "vp": 1.2585, "amplitude_v": 1.25, "itail_ma": 3.8}
    fitted = loop.oscillator_fit(band, preset)
    assert stand_in_frequency(fitted, 1.40, 1.2585, 2.517) == pytest.approx(6.394e9, rel=1e-9)
    assert stand_in_frequency(fitted, 1.44, 1.2585, 2.517) == pytest.approx(6.4e9, rel=1e-9)
    # VI and VP tune against VREG: a VREG step that both follow leaves the frequency where it was.
    assert stand_in_frequency(fitted, 1.45, 1.2685, 2.527) == pytest.approx(6.4e9, rel=1e-9)
    assert fitted["k_i"] == 150e6
    assert fitted["k_p"] == 40e6
    assert fitted["amp"] == pytest.approx(0.625)
    assert fitted["itail"] == pytest.approx(3.8e-3)
    assert fitted["f_carrier"] == 6.4e9


def test_warm_ctrl_and_the_outputs_high_in_warm():
    assert top.warm_ctrl(3, 1) == loop.linear_loop.field_for(1) << 6 | 0x1F
    assert loop.linear_loop.field_for(loop.TRIM) == 0
    high = top.warm_high(3, 1)
    assert {"BANK1", "BANK0", "TRIM0"} <= set(high)
    assert not {"EN_SS", "BYP", "LD_RST", "BANK2", "TRIM1", "EN_H", "EN_FLL", "PRE", "LOCK", "VIM_EN"} & set(high)
    ctrl = top.warm_ctrl(3, 1)
    assert {"RG_RDATA%d" % bit for bit in range(8) if ctrl >> bit & 1} <= set(high)
    assert "BANK2" in top.warm_high(4, 2) and "TRIM1" in top.warm_high(4, 2)
    assert "BANK0" not in top.warm_high(4, 2)


def test_high_mask_orders_the_outputs_from_the_top_bit():
    assert loop.cosim.high_mask(["EN_SS"]) == 1 << 22
    assert loop.cosim.high_mask(["RG_RDATA0"]) == 1
    assert loop.cosim.high_mask(["BANK0", "BANK0"]) == 1 << 15
    with pytest.raises(sim.SimulationError):
        loop.cosim.high_mask(["EN_SSS"])


def test_tank_start_rings_at_the_preset_amplitude():
    start = top.tank_start(1.086)
    impedance = 2 * math.pi * loop.F_TARGET * top.COIL_L
    assert math.hypot(start, impedance * start / top.COIL_R) == pytest.approx(0.543)
    assert top.tank_start(2.172) == pytest.approx(2 * start)
    with pytest.raises(sim.SimulationError):
        top.tank_start(0.0)


def test_ref_delay_for_moves_the_sample_and_folds_into_one_tank_period():
    period = 1 / loop.F_TARGET
    later = loop.ref_delay_for(loop.REF_EARLIEST + 0.01e-9, 10.0, 55.0)
    assert later == pytest.approx(loop.REF_EARLIEST + 0.01e-9 + period / 8)
    folded = loop.ref_delay_for(loop.REF_EARLIEST + 0.01e-9, 100.0, 20.0)
    assert folded == pytest.approx(loop.REF_EARLIEST + 0.01e-9 - 80 / 360 * period + period)
    assert loop.REF_EARLIEST <= folded < loop.REF_EARLIEST + period


def sampled_loop(start_deg, fitted, pump_share=1.0, integral_sign=1.0, edges=11):
    """Errors, VP and VI less VREG at each edge of a sampled loop with the given pump and integral path."""
    gain = 0.19 * math.pi / 180
    k_p, k_i = 40e6, 155e6
    errors, pump_output, integral = [start_deg], [], [-1.175]
    for _ in range(edges):
        held = gain * errors[-1]
        pump_output.append(1.25 + pump_share * fitted["g_p"] * fitted["r_p"] * held)
        step = integral_sign * fitted["g_i"] * held * loop.T_REF / fitted["c_int"]
        shift = k_p * (pump_output[-1] - 1.25) + k_i * (integral[-1] + step + 1.175)
        integral.append(integral[-1] + step)
        errors.append(errors[-1] - 360 * shift * loop.T_REF)
    return errors[:edges], gain, pump_output, integral[:edges]


FITTED = {"g_p": 82.7e-6, "r_p": 6430.0, "g_i": 62.0e-6, "c_int": 105.7e-12}


def test_gain_check_passes_the_decks_own_loop():
    errors, gain, pump_output, integral = sampled_loop(20.0, FITTED)
    found = loop.gain_check(errors, gain, pump_output, integral, FITTED)
    assert found["ok"]
    assert found["vp_ratio"] == pytest.approx(1.0)
    assert found["vi_ratio"] == pytest.approx(1.0)


def test_gain_check_fails_a_pump_at_a_third_and_a_reversed_integral_path():
    errors, gain, pump_output, integral = sampled_loop(20.0, FITTED, pump_share=1 / 3)
    weak = loop.gain_check(errors, gain, pump_output, integral, FITTED)
    assert not weak["ok"]
    assert weak["vp_ratio"] == pytest.approx(1 / 3)
    errors, gain, pump_output, integral = sampled_loop(20.0, FITTED, integral_sign=-1.0)
    reversed_path = loop.gain_check(errors, gain, pump_output, integral, FITTED)
    assert not reversed_path["ok"]
    assert reversed_path["vi_ratio"] == pytest.approx(-1.0)
    assert reversed_path["vp_ratio"] == pytest.approx(1.0)


def test_gain_check_leaves_out_the_pump_leaving_its_operating_point():
    errors, gain, pump_output, integral = sampled_loop(40.0, FITTED)
    # VP still at its operating-point level over the first edges, and no VP reading for the last edge
    lagging = [1.25, 1.25, 1.25] + pump_output[3:-1]
    found = loop.gain_check(errors, gain, lagging, integral, FITTED)
    assert found["vp_ratio"] == pytest.approx(1.0)
    assert found["ok"]
    assert not loop.gain_check(errors, gain, lagging, integral, FITTED, first=0)["ok"]


def test_gain_check_judges_each_path_by_its_own_window():
    errors, gain, pump_output, integral = sampled_loop(-20.0, FITTED)
    assert loop.gain_check(errors, gain, pump_output, integral, FITTED)["ok"]
    for share, good in ((2.5, False), (1.8, True), (0.6, True), (0.4, False)):
        scaled = [integral[0] + share * (v - integral[0]) for v in integral]
        found = loop.gain_check(errors, gain, pump_output, scaled, FITTED)
        assert found["vi_ratio"] == pytest.approx(share)
        assert found["ok"] == good
    for share, good in ((1.3, False), (1.2, True), (0.8, True), (0.7, False)):
        scaled = [1.25 + share * (v - 1.25) for v in pump_output]
        assert loop.gain_check(errors, gain, scaled, integral, FITTED)["ok"] == good


def test_gain_check_fails_on_garbled_input():
    errors, gain, pump_output, integral = sampled_loop(-20.0, FITTED)
    with pytest.raises(sim.SimulationError):
        loop.gain_check(errors[:-1], gain, pump_output, integral, FITTED)
    with pytest.raises(sim.SimulationError):
        loop.gain_check(errors, gain, pump_output, integral, dict(FITTED, r_p=0.0))
    with pytest.raises(sim.SimulationError):
        loop.gain_check(errors, 0.0, pump_output, integral, FITTED)
    with pytest.raises(sim.SimulationError):
        loop.gain_check(errors[:6], gain, pump_output[:6], integral[:6], FITTED)
    balanced = [5.0, 5.0, 5.0, 2.0, -1.0, 1.0, -2.0, 0.0]
    with pytest.raises(sim.SimulationError):
        loop.gain_check(balanced, gain, [1.25 + 0.001 * e for e in balanced], [0.0] * 8, FITTED)


def test_ten_verdict_each_condition():
    cycles = [32.02] * 10
    errors = [20.0, 10.0, -5.0, -30.0, -20.0]
    assert loop.ten_verdict(cycles, 1, errors, False, True, True)
    assert not loop.ten_verdict([32.02] * 9 + [31.4], 1, errors, False, True, True)
    assert not loop.ten_verdict(cycles, -1, errors, False, True, True)
    assert not loop.ten_verdict(cycles, 1, errors[:-1] + [-93.0], False, True, True)
    assert not loop.ten_verdict(cycles, 1, errors, True, True, True)
    assert not loop.ten_verdict(cycles, 1, errors, False, False, True)
    assert not loop.ten_verdict(cycles, 1, errors, False, True, False)
    with pytest.raises(sim.SimulationError):
        loop.ten_verdict([], 1, errors, False, True, True)


def test_phase_crossings_of_a_steady_and_an_offset_stand_in():
    times = [k * 6e-12 for k in range(2000)]
    steady = loop.phase_crossings(times, [0.0] * len(times))
    assert steady[:3] == pytest.approx([1 / 6.4e9, 2 / 6.4e9, 3 / 6.4e9], rel=1e-9)
    # A quarter cycle of phase brings every crossing a quarter period earlier.
    ahead = loop.phase_crossings(times, [math.pi / 2] * len(times))
    assert ahead[0] == pytest.approx(0.75 / 6.4e9, rel=1e-9)
    # 6.4 MHz fast: the phase gains 2*pi*6.4e6 rad a second, and the crossings show 6.4064 GHz, not 6.4128.
    ramp = [2 * math.pi * 6.4e6 * t for t in times]
    fast = loop.phase_crossings(times, ramp)
    assert measure.mean_frequency(fast, 1e-9, 11e-9) == pytest.approx(6.4064e9, rel=2e-6)


def test_phase_crossings_of_a_phase_running_backwards_or_garbled_input_fail():
    times = [k * 6e-12 for k in range(100)]
    with pytest.raises(sim.SimulationError):
        loop.phase_crossings(times, [-2 * math.pi * 7e9 * t for t in times])
    with pytest.raises(sim.SimulationError):
        loop.phase_crossings(times, [0.0] * 99)
    with pytest.raises(sim.SimulationError):
        loop.phase_crossings(times[:1], [0.0])


def control_waves(vp_excursion, vi_excursion, vreg=2.5, stop=60e-9):
    times = [k * 1e-10 for k in range(int(stop / 1e-10) + 1)]
    return {"ctimes": times, "vreg": [vreg] * len(times), "vp": [vreg / 2 + vp_excursion] * len(times),
            "vi": [1.32 + vi_excursion] * len(times)}


BAND = {"kp_hz_per_v": 40e6, "ki_hz_per_v": 155e6}


def test_free_running_takes_each_path_off_the_mean_frequency():
    chosen = [(1e-9 + k * loop.T_REF, k % 2) for k in range(11)]
    waves = control_waves(0.0, 0.0)
    waves["rising"] = tank_crossings(6.4e9 - 2e6, 60e-9)
    assert loop.free_running(waves, chosen, BAND, 1.32) == pytest.approx(-2e6, abs=2e4)
    # VP 25 mV up and VI 2 mV up account for 1.31 MHz of a tank 0.81 MHz fast: 0.5 MHz slow free-running.
    waves = control_waves(0.025, 0.002)
    waves["rising"] = tank_crossings(6.4e9 + 0.81e6, 60e-9)
    assert loop.free_running(waves, chosen, BAND, 1.32) == pytest.approx(-0.5e6, abs=2e4)
    waves["rising"] = tank_crossings(6.4e9, 30e-9)
    with pytest.raises(sim.SimulationError):
        loop.free_running(waves, chosen, BAND, 1.32)


def test_operating_point_reads_the_node_voltages_at_t_0(tmp_path):
    raw = ["Title: * op", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 4", "No. Points: 2",
           "Variables:", "\t0\ttime\ttime", "\t1\tv(xdut.vreg)\tvoltage", "\t2\ti(vvdd)\tcurrent",
           "\t3\tv(xdut.tankp)\tvoltage", "Values:", " 0\t0.0", "\t2.49", "\t-0.01", "\t2.4944", "",
           " 1\t1e-12", "\t2.5", "\t-0.01", "\t2.5"]
    (tmp_path / "op.raw").write_text("\n".join(raw) + "\n")
    assert loop.operating_point(str(tmp_path)) == {"xdut.vreg": 2.49, "xdut.tankp": 2.4944}
    (tmp_path / "op.raw").write_text("\n".join(raw[:12]) + "\n")
    with pytest.raises(sim.SimulationError):
        loop.operating_point(str(tmp_path))
    (tmp_path / "op.raw").write_text("\n".join(raw).replace(" 0\t0.0", " 0\t1e-12") + "\n")
    with pytest.raises(sim.SimulationError):
        loop.operating_point(str(tmp_path / "missing"))
    with pytest.raises(sim.SimulationError):
        loop.operating_point(str(tmp_path))


def test_edge_table_writes_each_edge(tmp_path):
    waves = control_waves(0.01, 0.0)
    chosen = [(1e-9, 0), (6e-9, 1)]
    rows = loop.edge_table(waves, chosen, [12.0, 8.5], str(tmp_path / "edges.csv"))
    text = (tmp_path / "edges.csv").read_text().splitlines()
    assert text[0] == "edge,time_s,bank,error_deg,vp_v,vi_v"
    assert text[2].startswith("1,6.000000e-09,B,8.5000,1.260000,1.320000")
    assert rows[0][1] == 0 and rows[1][2] == 8.5


class FakeCorner:
    name = "nokit"
    vdd = 1.2
    vddh = 3.3
    header = "header.spice"
    netlist = "cells.spice"


def test_regulated_deck_swaps_every_ideal_source():
    text = top.regulated_deck(FakeCorner(), 3, 1.30, "klu")
    for gone in ("VSUP_VCO vsup 0 2.5", "RSUP_VCO", "VSUP_LOAD vsupl 0 2.5", "RSUP_LOAD", "VVP vp 0",
                 "VB2 ", "VB1 ", "VB0 "):
        assert gone not in text
    assert not [line for line in text.splitlines() if line.startswith("I") and not line.startswith("IKICK ")]
    for line in ("XBGR vddh 0 vdd vbg ibt ibd ibsi ibsq ib4 ib5 ibh1 ib7 bgr\nRIB4 ib4 0 18k\nRIB5 ib5 0 18k\n"
                 "RIB7 ib7 0 18k\nXldo vddh vdd 0 vbg vdd vreg_ldo pg ldo\nCPG pg 0 5f",
                 "EVP vp 0 vreg_ldo 0 0.5", "EB2 b2 0 vreg_ldo 0 0", "EB1 b1 0 vreg_ldo 0 1", "EB0 b0 0 vreg_ldo 0 1",
                 "VSUP_VCO vreg vreg_ldo 0", "VSUP_LOAD vregl vreg_ldo 0", "wrdata regulator.txt"):
        assert line in text


def test_regulated_deck_fails_on_a_band_deck_it_does_not_know(monkeypatch):
    original = top.oscillator_deck

    def renamed(*args, **kwargs):
        return original(*args, **kwargs).replace("RIB7 ib7 0 18k", "RIB7 ib7 0 20k")

    monkeypatch.setattr(top, "oscillator_deck", renamed)
    with pytest.raises(sim.SimulationError):
        top.regulated_deck(FakeCorner(), 3, 1.30, "klu")


def test_cpu_of_reads_the_analysis_time_and_fails_without_it(tmp_path):
    (tmp_path / "ngspice.log").write_text("Total iterations = 10\nTotal analysis time (seconds) = 812.5\n")
    assert loop.cpu_of(str(tmp_path)) == 812.5
    (tmp_path / "ngspice.log").write_text("Total iterations = 10\n")
    with pytest.raises(sim.SimulationError):
        loop.cpu_of(str(tmp_path))


def test_operating_point_failed_reads_the_log(tmp_path):
    (tmp_path / "ngspice.log").write_text("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble\n")
    assert loop.operating_point_failed(str(tmp_path))
    (tmp_path / "ngspice.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2.5e-07\n")
    assert not loop.operating_point_failed(str(tmp_path))


def test_operating_point_failed_without_a_log(tmp_path):
    with pytest.raises(loop.sim.SimulationError):
        loop.operating_point_failed(str(tmp_path))


def fake_runs(tmp_path, monkeypatch, failing, corner_name="ss"):
    """loop.start_runs on one maker whose deck text says whether it holds the nodeset; decks named in failing stop
    at their operating point. The texts tried, in order."""
    tried = []

    def run_deck(folder, text):
        tried.append(text)
        if text in failing:
            (tmp_path / "ngspice.log").write_text("Timestep too small; initial timepoint: trouble\n")
            raise sim.SimulationError("no operating point")
        (tmp_path / "ngspice.log").write_text("done\n")

    monkeypatch.setattr(loop.sim, "run_deck", run_deck)
    make = lambda offset, held: (str(tmp_path), "%+.0f mV %s" % (offset * 1e3, "held" if held else "own"), 1e-9)
    return loop.start_runs([make], corner_name), tried


def test_runs_find_their_own_operating_point_before_the_nodeset(tmp_path, monkeypatch):
    found, tried = fake_runs(tmp_path, monkeypatch, ())
    assert found == [(0.0, str(tmp_path), 1e-9)] and tried == ["+0 mV own"]
    found, tried = fake_runs(tmp_path, monkeypatch, ("+0 mV own",))
    assert found == [(0.0, str(tmp_path), 1e-9)] and tried == ["+0 mV own", "+0 mV held"]
    found, tried = fake_runs(tmp_path, monkeypatch, ("+0 mV own", "+0 mV held"))
    assert found == [(1e-3, str(tmp_path), 1e-9)] and tried[-1] == "+1 mV own"


def test_runs_at_typ_take_the_nodeset_first(tmp_path, monkeypatch):
    found, tried = fake_runs(tmp_path, monkeypatch, (), "typ")
    assert found == [(0.0, str(tmp_path), 1e-9)] and tried == ["+0 mV held"]
    found, tried = fake_runs(tmp_path, monkeypatch, ("+0 mV held",), "typ")
    assert tried == ["+0 mV held", "+0 mV own"]
    found, tried = fake_runs(tmp_path, monkeypatch, ("+0 mV held", "+0 mV own"), "typ")
    assert found == [(1e-3, str(tmp_path), 1e-9)] and tried[-1] == "+1 mV own"


def test_runs_that_fail_after_the_operating_point_are_not_made_again(tmp_path, monkeypatch):
    tried = []

    def run_deck(folder, text):
        tried.append(text)
        (tmp_path / "ngspice.log").write_text("Timestep too small; time = 2.5e-07\n")
        raise sim.SimulationError("stopped")

    monkeypatch.setattr(loop.sim, "run_deck", run_deck)
    with pytest.raises(sim.SimulationError):
        loop.start_runs([lambda offset, held: (str(tmp_path), "deck", 1e-9)])
    assert tried == ["deck"]


def test_preset_of_takes_v_b_and_vreg_at_the_operating_point():
    waves = {"ctimes": [0.0, 1e-9, 2e-9], "vp": [1.261, 1.25, 1.24], "vi": [1.32, 1.321, 1.322],
             "vreg": [2.5222, 2.51, 2.50], "btimes": [0.0, 2e-9], "vb": [1.2611, 1.2550]}
    found = loop.preset_of(waves, [41.0, 30.0], 2e5)
    assert (found["vb_v"], found["vreg_v"], found["vp_v"], found["vi_v"]) == (1.2611, 2.5222, 1.261, 1.32)
    start = loop.model_preset(found, BAND)
    assert start["vb_v"] == 1.2611 and start["vreg_v"] == 2.5222
    # VP 0.1 mV under VREG / 2 at the start moves the free-running error by K_P times that.
    assert start["ferr_hz"] == pytest.approx(2e5 + 40e6 * (1.261 - 1.2611))
    with pytest.raises(KeyError):
        loop.preset_of({key: value for key, value in waves.items() if key != "vb"}, [41.0], 2e5)


def plant_symbols(tau=0.0):
    import linear_loop
    return {"A_s": 0.122, "G_P": 72e-6, "G_I": 54e-6, "R_P": 8280.0, "C_P": 0.36e-12, "C_I": 87e-12, "C2": 6e-12,
            "K_P": 37.8e6, "K_I": 149e6, "m": -0.12, "tau_P": tau, "tau_I": tau}


def test_model_ratios_near_one_without_settling_and_short_with_it():
    """The ten-cycle reading on the model's own loop: without the pump's lag both paths read close to the fits
    that the loop was made from. A lag of most of a hold leaves VP short at the end of each hold, and while the
    error falls it carries the earlier, larger samples' current into the edges judged, so VI reads over."""
    fitted = {"g_p": 72e-6, "r_p": 8280.0, "g_i": 54e-6, "c_int": 93e-12}
    start = {"error_deg": 40.0, "ferr_hz": -0.3e6, "vp_v": 1.258, "vi_v": 1.144, "v_b": 1.258}
    vp, vi = loop.model_ratios(plant_symbols(5.7e-9), start, 11, fitted, settling=False)
    assert vp == pytest.approx(1.0, abs=0.1) and vi == pytest.approx(1.0, abs=0.1)
    slow_vp, slow_vi = loop.model_ratios(plant_symbols(5.7e-9), start, 11, fitted)
    assert slow_vp < vp - 0.1 and slow_vi > vi + 0.05
    # Twice the integral path's capacitance in the fits halves what VI should have moved, so the ratio doubles.
    doubled = loop.model_ratios(plant_symbols(), start, 11, dict(fitted, c_int=2 * 93e-12))[1]
    assert doubled == pytest.approx(2 * loop.model_ratios(plant_symbols(), start, 11, fitted)[1], rel=1e-6)


def test_tank_common_mode_takes_half_the_tail_through_one_winding():
    assert top.tank_common_mode(2.5, 3.2e-3) == pytest.approx(2.5 - 1.6e-3 * 1.52, abs=1e-9)
    assert top.tank_common_mode(2.5, 0.0) == 2.5
    assert top.tank_common_mode(2.45, 6.4e-3) < top.tank_common_mode(2.45, 3.2e-3)


def test_path_gain_leaves_out_the_first_samples():
    errors = [30.0, 26.0, 22.0, 18.0, 15.0, 12.0, 9.5, 7.0, 5.0, 3.5, 2.0]
    samples = [0.0025 * e for e in errors]
    assert loop.path_gain(errors, samples) == pytest.approx(0.0025)
    # the first three samples 40 % large, as after the operating point, and the last not yet acted on
    kicked = [1.4 * v for v in samples[:3]] + samples[3:-1] + [0.0]
    assert loop.path_gain(errors, kicked) == pytest.approx(0.0025)
    assert loop.line_fit(errors, kicked)[0] > 1.1 * 0.0025
    assert loop.path_gain(errors, samples, first=0) == pytest.approx(0.0025)


def test_path_gain_fails_on_garbled_input():
    errors = [30.0, 26.0, 22.0, 18.0, 15.0, 12.0, 9.5, 7.0, 5.0, 3.5, 2.0]
    with pytest.raises(sim.SimulationError):
        loop.path_gain(errors, errors[:-1])
    with pytest.raises(sim.SimulationError):
        loop.path_gain(errors[:7], errors[:7])


def test_held_lock_each_condition():
    errors = [40.0, 25.0, 12.0] + [9.0, -8.0, 6.0, -5.0, 4.0, -3.0, 2.0, -1.0, 0.5, 0.0]
    assert loop.held_lock(errors, False, True)
    assert not loop.held_lock(errors[:-1] + [10.5], False, True)
    assert not loop.held_lock(errors[:3] + [-10.5] + errors[4:], False, True)
    assert not loop.held_lock([400.0] + errors[1:], False, True)
    assert not loop.held_lock(errors, True, True)
    assert not loop.held_lock(errors, False, False)
    with pytest.raises(sim.SimulationError):
        loop.held_lock(errors[:9], False, True)


def test_bank_alternation_takes_bank_a_less_bank_b():
    banks = [k % 2 for k in range(41)]
    errors = [20.0 * 0.8 ** k + (0.9 if bank == 0 else -0.9) for k, bank in enumerate(banks)]
    assert loop.bank_alternation(errors, banks) == pytest.approx(1.8, abs=0.02)
    assert loop.bank_alternation(errors, [1 - bank for bank in banks]) == pytest.approx(-1.8, abs=0.02)
    with pytest.raises(sim.SimulationError):
        loop.bank_alternation(errors, banks[:-1])
    with pytest.raises(sim.SimulationError):
        loop.bank_alternation(errors, [0] * 41)


def test_power_over_a_window_and_en_h_there():
    times = [k * 1e-9 for k in range(101)]
    waves = {"stimes": times, "iddh": [-10e-3 if t < 50e-9 else -12e-3 for t in times], "idd": [-5e-3] * 101,
             "en_h": [0.0 if t < 80e-9 else 1.2 for t in times]}
    power, en_h = loop.power_over(FakeCorner(), waves, (55e-9, 75e-9))
    assert power == pytest.approx(3.3 * 12e-3 + 1.2 * 5e-3)
    assert en_h == 0.0
    assert loop.power_over(FakeCorner(), waves, (60e-9, 90e-9))[1] == 1.2
    with pytest.raises(sim.SimulationError):
        loop.power_over(FakeCorner(), dict(waves, iddh=[10e-3] * 101, idd=[5e-3] * 101), (55e-9, 75e-9))


def test_run_takes_the_whole_deck_at_typ_alone(monkeypatch):
    chosen = []
    monkeypatch.setattr(loop, "whole_run", lambda corner: chosen.append(("whole", corner.name)))
    monkeypatch.setattr(loop, "two_runs", lambda corner: chosen.append(("two", corner.name)))
    for name in ("typ", "ss", "ff"):
        monkeypatch.setattr(loop.sim, "Corner", type("Named", (FakeCorner,), {"name": name}))
        loop.run()
    assert chosen == [("whole", "typ"), ("two", "ss"), ("two", "ff")]


# DECKS OF THE TWO PATHS
BAND_FIGURES = {"vi": 1.2501, "ki_hz_per_v": 160.6e6, "kp_hz_per_v": 40.3e6, "amplitude_v": 1.05, "f_hz": 6.4e9,
                "itail_ma": 3.2}
PRESET_FIGURES = {"vi": 1.2453, "f_hz": 6.4008e9, "vreg": 2.4952, "vp": 1.2476, "amplitude_v": 1.05,
                  "itail_ma": 3.204}
POINT = {"xdut.vreg": 2.49676, "xdut.vi": 1.2453, "xdut.vc": 1.2453, "xdut.tankp": 2.51752,
         "xdut.tankn": 2.46810}


def write_raw(folder, point):
    names = sorted(point)
    lines = ["Title: * op", "Plotname: Transient Analysis", "Flags: real", "No. Variables: %d" % (len(names) + 1),
             "No. Points: 1", "Variables:", "\t0\ttime\ttime"]
    lines += ["\t%d\tv(%s)\tvoltage" % (k + 1, name) for k, name in enumerate(names)]
    lines += ["Values:", " 0\t0.0"] + ["\t%.6g" % point[name] for name in names]
    with open(os.path.join(folder, "op.raw"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def decks_written(tmp_path, monkeypatch, path, corner_name):
    """The decks that one path of the bench writes at a corner, by folder, up to its transistor run, which stops
    the path here: every operating point converges and the divider deck reads 2.7 mA."""
    written = {}

    def run_deck(folder, text):
        os.makedirs(folder, exist_ok=True)
        name = os.path.basename(folder)
        written[name] = text
        if name.endswith("_op"):
            write_raw(folder, POINT)
            return {}
        if name == "divider":
            return {"idiv2q": 2.7e-3}
        with open(os.path.join(folder, "ngspice.log"), "w") as handle:
            handle.write("stopped by the test\n")
        raise sim.SimulationError("stopped by the test")

    corner = type("Named", (FakeCorner,), {"name": corner_name, "folder": str(tmp_path / path)})()
    monkeypatch.setattr(loop.sim, "run_deck", run_deck)
    monkeypatch.setattr(loop.cosim, "logic_subckt", lambda *args, **kwargs: ".subckt tally_logic\n.ends tally_logic")
    monkeypatch.setattr(loop, "loop_plant", lambda corner: (dict(BAND_FIGURES), dict(PRESET_FIGURES), {}, FITTED))
    with pytest.raises(sim.SimulationError, match="stopped by the test"):
        (loop.whole_run if path == "whole" else loop.two_runs)(corner)
    return written


def stop_of(text):
    lines = [line for line in text.splitlines() if line.startswith(".tran ")]
    assert len(lines) == 1
    return float(lines[0].split()[2])


@pytest.mark.parametrize("corner_name", ["ss", "ff"])
def test_whole_deck_is_the_ten_cycle_deck_run_longer(tmp_path, monkeypatch, corner_name):
    """The whole deck and the ten-cycle deck at one corner, as the two paths of the bench write them: the same
    operating-point deck, and run decks that differ in their stop time alone."""
    whole = decks_written(tmp_path, monkeypatch, "whole", corner_name)
    two = decks_written(tmp_path, monkeypatch, "two", corner_name)
    assert {"whole_op", "whole"} == set(whole)
    assert {"divider", "ten_op", "settle_op", "ten", "settle"} == set(two)
    assert whole["whole_op"] == two["ten_op"]
    assert ".ic v(xdut.vc)=1.2453 v(xdut.vi)=1.2453 v(xdut.xrefdet.t)=0 v(xdut.tankp)=" in whole["whole"]
    different = [(a, b) for a, b in zip(whole["whole"].splitlines(), two["ten"].splitlines()) if a != b]
    assert len(whole["whole"].splitlines()) == len(two["ten"].splitlines())
    assert [a.split()[0] for a, _ in different] == [".tran"]
    assert stop_of(whole["whole"]) - stop_of(two["ten"]) == pytest.approx(30 * loop.T_REF, abs=1e-11)
    assert stop_of(two["ten"]) == pytest.approx(
        loop.TRANSISTOR_REF_DELAY[corner_name] + 10 * loop.T_REF + loop.RUN_ON, abs=1e-11)


@pytest.mark.parametrize("path, corner_name", [("whole", "typ"), ("two", "ss")])
def test_every_loop_deck_holds_both_sampler_banks_at_the_rebias_level(tmp_path, monkeypatch, path, corner_name):
    written = decks_written(tmp_path, monkeypatch, path, corner_name)
    level = FakeCorner.vdd / 4
    for name, text in written.items():
        if name == "divider":
            continue
        ics = [line for line in text.splitlines() if line.startswith(".ic")]
        assert len(ics) == 1, name
        for node in ("va_p", "va_n", "vb_p", "vb_n", "xlockdet.ha_p", "xlockdet.ha_n", "xlockdet.hb_p",
                     "xlockdet.hb_n"):
            assert " v(xdut.%s)=%.4f" % (node, level) in ics[0], (name, node)


@pytest.mark.parametrize("path, corner_name, op, run", [
    ("whole", "typ", "whole_op", "whole"), ("two", "ff", "ten_op", "ten")])
def test_operating_point_decks_start_vcobuf_near_its_bias_and_the_runs_do_not(tmp_path, monkeypatch, path,
                                                                              corner_name, op, run):
    written = decks_written(tmp_path, monkeypatch, path, corner_name)
    start = ".nodeset v(xdut.xvcobuf.en)=1.6 v(xdut.xvcobuf.ep)=1.6 v(xdut.xvcobuf.xqn.t)=5 v(xdut.xvcobuf.xqp.t)=5"
    lines = written[op].splitlines()
    assert start in lines and lines.index(start) < lines.index(".control")
    assert "xvcobuf" not in " ".join(line for line in written[run].splitlines() if line.startswith(".nodeset"))


def test_whole_errors_from_the_samplers_zero_and_from_the_last_edges():
    # 40 degrees from a zero at 350 degrees, decaying to 8 degrees under it: the phase wraps through 360.
    errors = [-8.0 + 48.0 * 0.8 ** k for k in range(41)]
    phases = [(350.0 + e) % 360.0 for e in errors]
    from_zero, settled, point = loop.whole_errors(phases, 350.0)
    assert from_zero == pytest.approx(errors, abs=1e-9)
    assert from_zero[0] == pytest.approx(40.0)
    assert point % 360.0 == pytest.approx(342.0 + 48.0 * sum(0.8 ** k for k in range(36, 41)) / 5, abs=1e-9)
    assert settled[-1] == pytest.approx(errors[-1] + 8.0 - (point % 360.0 - 342.0), abs=1e-9)
    assert settled[0] - from_zero[0] == pytest.approx(350.0 - point % 360.0, abs=1e-9)
    # The zero as the ten-cycle checks give it, in the frame of the phases unwrapped from the first edge
    assert loop.whole_errors(phases, -10.0)[0] == pytest.approx(errors, abs=1e-9)
    assert loop.whole_errors(phases, 710.0)[0] == pytest.approx(errors, abs=1e-9)
    falling = [(350.0 - e) % 360.0 for e in errors]
    assert loop.whole_errors(falling, 350.0)[0] == pytest.approx([-e for e in errors], abs=1e-9)


def test_divider_deck_feeds_the_tails_from_bgr():
    lines = loop.divider_deck(FakeCorner(), {"amplitude_v": 1.2}).splitlines()
    assert "XBGR vddh 0 vdd vbg ib0 ibd ibi ibq ib4 ib5 ibh1 ib7 bgr" in lines and "VD vdd 0 {vdd}" in lines
    assert sorted(line for line in lines if line.startswith("RIB")) == ["RIB0 ib0 0 18k", "RIB4 ib4 0 18k",
                                                                          "RIB5 ib5 0 18k", "RIB7 ib7 0 18k"]
    assert not [line for line in lines if line.startswith("I")]
