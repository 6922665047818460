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
    assert ldo_decks.start_load().split("\n")[0].split() == ["RL", "VREG", "0", "147"]
    assert 2.5 / ldo_decks.START_LOAD_OHM == pytest.approx(ldo.LOAD_A, rel=0.01)
