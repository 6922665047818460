import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import ldo  # noqa: E402
import ldo_decks  # noqa: E402
import sim  # noqa: E402


def decks(current_1m, admittance_1m, current_10m, admittance_10m, rejection_1m=None, rejection_10m=None):
    if rejection_1m is None:
        rejection_1m = 20 * math.log10(admittance_1m / current_1m)
    if rejection_10m is None:
        rejection_10m = 20 * math.log10(admittance_10m / current_10m)
    psrr = {"g1m": -rejection_1m, "g10m": -rejection_10m}
    held = {"n1m": current_1m, "n10m": current_10m}
    driven = {"y1m": admittance_1m, "y10m": admittance_10m}
    return psrr, held, driven


def test_split_known_values_kept_per_tone():
    split = ldo.rejection_split(*decks(7.5e-3, 0.199, 11.0e-3, 74e-3))
    assert split["1m"] == pytest.approx((7.5e-3, 0.199))
    assert split["10m"] == pytest.approx((11.0e-3, 74e-3))


def test_split_tones_not_swapped():
    split = ldo.rejection_split(*decks(11.0e-3, 74e-3, 7.5e-3, 0.199))
    assert split["1m"] == pytest.approx((11.0e-3, 74e-3))
    assert split["10m"] == pytest.approx((7.5e-3, 0.199))


def test_split_within_tolerance_passes():
    ldo.rejection_split(*decks(7.5e-3, 0.199, 11.0e-3, 74e-3, rejection_1m=28.9, rejection_10m=16.2))


def test_split_admittance_off_by_two_fails():
    psrr, held, driven = decks(7.5e-3, 0.199, 11.0e-3, 74e-3)
    driven["y1m"] *= 2
    with pytest.raises(sim.SimulationError):
        ldo.rejection_split(psrr, held, driven)


def test_split_current_and_admittance_swapped_fails():
    psrr, held, driven = decks(7.5e-3, 0.199, 11.0e-3, 74e-3)
    held["n10m"], driven["y10m"] = driven["y10m"], held["n10m"]
    with pytest.raises(sim.SimulationError):
        ldo.rejection_split(psrr, held, driven)


def test_split_sign_of_psrr_gain_matters():
    psrr, held, driven = decks(7.5e-3, 0.199, 11.0e-3, 74e-3)
    psrr["g1m"] = -psrr["g1m"]
    with pytest.raises(sim.SimulationError):
        ldo.rejection_split(psrr, held, driven)


def test_split_missing_measure_fails():
    psrr, held, driven = decks(7.5e-3, 0.199, 11.0e-3, 74e-3)
    del held["n10m"]
    with pytest.raises(sim.SimulationError):
        ldo.rejection_split(psrr, held, driven)


def test_split_garbled_measure_fails():
    psrr, held, driven = decks(7.5e-3, 0.199, 11.0e-3, 74e-3)
    driven["y1m"] = float("nan")
    with pytest.raises(sim.SimulationError):
        ldo.rejection_split(psrr, held, driven)
    driven["y1m"] = 0.0
    with pytest.raises(sim.SimulationError):
        ldo.rejection_split(psrr, held, driven)


def test_start_deck_loads_vreg_with_a_resistor():
    with open(os.path.join(sim.ROOT, ldo_decks.START_DECK)) as handle:
        loads = [line.split() for line in handle if line.startswith("RL ")]
    assert loads == [["RL", "VREG", "0", "147"]]
    assert 2.5 / 147 == pytest.approx(ldo.LOAD_A, rel=0.01)


def test_start_deck_for_a_fit_takes_the_plain_deck_whole(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* %s\n" % name)
    for key, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        monkeypatch.setenv(key, str(tmp_path / value))
    for key, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "typ"), ("SIGNOFF_VDD", "1.2"),
                       ("SIGNOFF_VDDH", "3.3"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(key, value)
    text = ldo_decks.start_deck(sim.Corner())
    with open(os.path.join(sim.ROOT, ldo_decks.START_DECK)) as handle:
        plain = handle.read().rstrip().split("\n")
    lines = text.rstrip().split("\n")
    assert lines[1:3] == [".include " + str(tmp_path / "header.spice"), ".include " + str(tmp_path / "cells.spice")]
    assert lines[3:] == plain[1:]
    assert "meas tran pg_rise when v(pg)={vdd/2} rise=1" in text
