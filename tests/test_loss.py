import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import measure  # noqa: E402
import sim  # noqa: E402

STEP = 10e-12
PERIOD = 5e-9
CYCLES = 6
FIRST = 1e-9
LAST = FIRST + (CYCLES - 1) * PERIOD


def reference(stop_high, stop=LAST + 60e-9):
    """REF at +-0.4 V, rising at FIRST + k PERIOD for CYCLES edges, then held low or high; CKR follows 0.3 ns later."""
    times = [k * STEP for k in range(int(stop / STEP) + 1)]
    ref, ckr = [], []
    for t in times:
        phase = (t - FIRST) % PERIOD
        running = FIRST <= t < LAST + PERIOD / 2
        high = running and phase < PERIOD / 2 or stop_high and t >= LAST
        ref.append(0.4 if high else -0.4)
        late = t - 0.3e-9
        phase = (late - FIRST) % PERIOD
        high = (FIRST <= late < LAST + PERIOD / 2 and phase < PERIOD / 2) or stop_high and late >= LAST
        ckr.append(1.2 if high else 0.0)
    return times, ref, ckr


def flag(times, clear, rise, extra=()):
    """REF_LOST high from the start, low from clear, high again from rise and during each (start, stop) in extra."""
    values = []
    for t in times:
        up = t < clear or t >= rise or any(a <= t < b for a, b in extra)
        values.append(1.2 if up else 0.0)
    return values


def test_known_delay_after_stop_low_and_high():
    for stop_high in (False, True):
        times, ref, ckr = reference(stop_high)
        lost = flag(times, 2e-9, LAST + 24e-9)
        delay, late, false_flag = measure.loss_response(times, ref, ckr, lost, 0.6)
        assert delay == pytest.approx(24e-9, abs=0.05e-9)
        assert late == 0
        assert false_flag is False


def test_delay_is_from_the_last_rising_edge():
    times, ref, ckr = reference(False)
    lost = flag(times, 2e-9, LAST + PERIOD / 2 + 20e-9)
    delay, _, _ = measure.loss_response(times, ref, ckr, lost, 0.6)
    assert delay == pytest.approx(22.5e-9, abs=0.05e-9)


def test_chatter_counts_late_edges_only():
    times, ref, ckr = reference(False)
    pulses = [(LAST + 30e-9, LAST + 30.2e-9), (LAST + 41e-9, LAST + 41.1e-9)]
    ckr = [1.2 if any(a <= t < b for a, b in pulses) else v for t, v in zip(times, ckr)]
    lost = flag(times, 2e-9, LAST + 24e-9)
    _, late, _ = measure.loss_response(times, ref, ckr, lost, 0.6)
    assert late == 2
    _, late, _ = measure.loss_response(times, ref, ckr, lost, 0.6, guard=35e-9)
    assert late == 1


def test_false_flag_while_running_and_never_cleared():
    times, ref, ckr = reference(False)
    lost = flag(times, 2e-9, LAST + 24e-9, extra=[(12e-9, 13e-9)])
    assert measure.loss_response(times, ref, ckr, lost, 0.6)[2] is True
    lost = flag(times, LAST + 1e-9, LAST + 24e-9)
    assert measure.loss_response(times, ref, ckr, lost, 0.6)[2] is True


def test_missing_flag_reference_or_samples_fail():
    times, ref, ckr = reference(False)
    with pytest.raises(sim.SimulationError):
        measure.loss_response(times, ref, ckr, flag(times, 2e-9, 1.0), 0.6)
    with pytest.raises(sim.SimulationError):
        measure.loss_response(times, [-0.4] * len(times), ckr, flag(times, 2e-9, LAST + 24e-9), 0.6)
    with pytest.raises(sim.SimulationError):
        measure.loss_response(times[:-1], ref, ckr, flag(times, 2e-9, LAST + 24e-9), 0.6)
