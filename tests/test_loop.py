import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import loop  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402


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


def test_one_write_is_the_whole_decks_second_write():
    assert loop.one_write(3, 3) == [(0, 0, 0xDF)]
    assert loop.warm_start_writes(3, 3)[1][2] == 0xDF



def test_ten_verdict_each_condition():
    cycles = [32.02] * 10
    errors = [20.0, 10.0, -5.0, -30.0, -20.0]
    assert loop.ten_verdict(cycles, 1, errors, False, True)
    assert not loop.ten_verdict([32.02] * 9 + [31.4], 1, errors, False, True)
    assert not loop.ten_verdict(cycles, -1, errors, False, True)
    assert not loop.ten_verdict(cycles, 1, errors[:-1] + [-93.0], False, True)
    assert not loop.ten_verdict(cycles, 1, errors, True, True)
    assert not loop.ten_verdict(cycles, 1, errors, False, False)
    with pytest.raises(sim.SimulationError):
        loop.ten_verdict([], 1, errors, False, True)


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


def test_free_running_error_known_offsets_either_way():
    enable = 60e-9
    slow = tank_crossings(6.4e9 - 2e6, 80e-9)
    fast = tank_crossings(6.4e9 + 5e5, 80e-9)
    assert loop.free_running_error(slow, enable) == pytest.approx(-2e6, abs=2e4)
    assert loop.free_running_error(fast, enable) == pytest.approx(5e5, abs=2e4)
    with pytest.raises(sim.SimulationError):
        loop.free_running_error(tank_crossings(6.4e9, 50e-9), enable)


class FakeCorner:
    name = "nokit"
    vdd = 1.2
    vddh = 3.3
    header = "header.spice"
    netlist = "cells.spice"


def test_regulated_deck_swaps_every_ideal_source():
    text = loop.regulated_deck(FakeCorner(), 3, 1.30, "klu")
    for gone in ("VSUP_VCO vsup 0 2.5", "RSUP_VCO", "VSUP_LOAD vsupl 0 2.5", "RSUP_LOAD", "IBT vddh ibt 50u",
                 "IBD vddh ibd 50u", "IBSI vddh ibsi 50u", "IBSQ vddh ibsq 50u", "VVP vp 0", "VB2 ", "VB1 ", "VB0 "):
        assert gone not in text
    for line in ("Xbgr vddh 0 vdd vbg ibt ibd ibsi ibsq ib4 ib5 bgr", "Xldo vddh vdd 0 vbg vdd vreg_ldo pg ldo",
                 "EVP vp 0 vreg_ldo 0 0.5", "EB2 b2 0 vreg_ldo 0 0", "EB1 b1 0 vreg_ldo 0 1", "EB0 b0 0 vreg_ldo 0 1",
                 "VSUP_VCO vreg vreg_ldo 0", "VSUP_LOAD vregl vreg_ldo 0", "wrdata regulator.txt"):
        assert line in text


def test_regulated_deck_fails_on_a_band_deck_it_does_not_know(monkeypatch):
    original = loop.vco.oscillator_deck

    def renamed(*args, **kwargs):
        return original(*args, **kwargs).replace("IBT vddh ibt 50u", "IBT vddh ibt 60u")

    monkeypatch.setattr(loop.vco, "oscillator_deck", renamed)
    with pytest.raises(sim.SimulationError):
        loop.regulated_deck(FakeCorner(), 3, 1.30, "klu")


def test_cpu_of_reads_the_analysis_time_and_fails_without_it(tmp_path):
    (tmp_path / "ngspice.log").write_text("Total iterations = 10\nTotal analysis time (seconds) = 812.5\n")
    assert loop.cpu_of(str(tmp_path)) == 812.5
    (tmp_path / "ngspice.log").write_text("Total iterations = 10\n")
    with pytest.raises(sim.SimulationError):
        loop.cpu_of(str(tmp_path))
