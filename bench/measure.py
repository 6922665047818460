"""Waveform measurements of the tally-lock benches: crossings, sampled phase, slips, mean frequency, power."""

import math

from sim import SimulationError


def crossings(times, values, level=0.0, rising=True):
    """Times where values cross level in the given direction, linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise SimulationError("crossings: need two equal sequences of at least two points")
    if not all(math.isfinite(v) for v in values):
        raise SimulationError("crossings: a value is not finite")
    found = []
    for k in range(1, len(times)):
        before = values[k - 1] - level
        after = values[k] - level
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            fraction = before / (before - after)
            found.append(times[k - 1] + fraction * (times[k] - times[k - 1]))
    return found


def cubic_value(xs, ys, x):
    """Value and slope at x of the cubic through the four points (xs, ys)."""
    value = slope = 0.0
    for i in range(4):
        weight = ys[i]
        for j in range(4):
            if j != i:
                weight /= xs[i] - xs[j]
        product = 1.0
        derivative = 0.0
        for j in range(4):
            if j != i:
                derivative = derivative * (x - xs[j]) + product
                product *= x - xs[j]
        value += weight * product
        slope += weight * derivative
    return value, slope


def rising_zeros(times, values):
    """Rising zero crossings, each placed on the cubic through the two samples either side of it.

    A straight line between two 3 ps samples misplaces a crossing by up to some 0.01 ps, as the sample grid slides
    along the wave; that beats over a few cycles and moves a 1 ns window's frequency by up to 0.05 MHz."""
    if len(times) != len(values):
        raise SimulationError("rising_zeros: %d times for %d values" % (len(times), len(values)))
    if not all(math.isfinite(v) for v in values):
        raise SimulationError("rising_zeros: a value is not finite")
    found = []
    for k in range(2, len(times) - 1):
        if not values[k - 1] < 0.0 <= values[k]:
            continue
        xs, ys = times[k - 2:k + 2], values[k - 2:k + 2]
        line = times[k - 1] + (times[k] - times[k - 1]) * values[k - 1] / (values[k - 1] - values[k])
        x = line
        for _ in range(6):
            value, slope = cubic_value(xs, ys, x)
            if slope <= 0.0:
                x = line
                break
            x -= value / slope
        found.append(x if times[k - 1] <= x <= times[k] else line)
    return found


def wrap_degrees(angle):
    """Angle folded into (-180, 180]."""
    folded = math.fmod(angle + 180.0, 360.0)
    if folded <= 0:
        folded += 360.0
    return folded - 180.0


def sampled_phase(tank_rising, sample_times):
    """Phase of the tank at each sampling instant, in degrees within [0, 360).

    The phase is the time since the last rising zero crossing of the tank as a share of that cycle."""
    if len(tank_rising) < 2:
        raise SimulationError("sampled_phase: fewer than two tank crossings")
    phases = []
    index = 0
    for instant in sample_times:
        while index + 1 < len(tank_rising) and tank_rising[index + 1] <= instant:
            index += 1
        if instant < tank_rising[0] or index + 1 >= len(tank_rising):
            raise SimulationError("sampled_phase: sampling instant %.4g s outside the tank's crossings" % instant)
        period = tank_rising[index + 1] - tank_rising[index]
        phases.append(360.0 * (instant - tank_rising[index]) / period)
    return phases


def unwrap_degrees(phases):
    """Phases made continuous, assuming less than 180 degrees of change between neighbours."""
    if not phases:
        raise SimulationError("unwrap_degrees: no phases")
    result = [phases[0]]
    for value in phases[1:]:
        result.append(result[-1] + wrap_degrees(value - result[-1]))
    return result


def phase_errors(phases, settled_count):
    """Errors from the lock point, which is the mean of the last settled_count unwrapped phases.

    Returns (errors, lock_point) with errors unwrapped, so a slip shows as a step of 360 degrees."""
    if settled_count < 1 or settled_count > len(phases):
        raise SimulationError("phase_errors: settled_count %d outside 1..%d" % (settled_count, len(phases)))
    continuous = unwrap_degrees(phases)
    lock_point = sum(continuous[-settled_count:]) / settled_count
    return [value - lock_point for value in continuous], lock_point


def cycle_slips(errors):
    """Whole cycles pulled in beyond the nearest lock point: 0 when the first error lies within +-180 degrees."""
    if not errors:
        raise SimulationError("cycle_slips: no errors")
    first = errors[0]
    return abs(int(round((first - wrap_degrees(first)) / 360.0)))


def mean_frequency(rising, start, stop):
    """Mean frequency from the rising crossings between start and stop: whole cycles over their span."""
    inside = [t for t in rising if start <= t <= stop]
    if len(inside) < 2:
        raise SimulationError("mean_frequency: fewer than two crossings between %.4g and %.4g s" % (start, stop))
    return (len(inside) - 1) / (inside[-1] - inside[0])


def average(times, values, start, stop):
    """Time average of a sampled waveform between start and stop (trapezoidal, clipped to the window)."""
    if stop <= start:
        raise SimulationError("average: empty window")
    if times[0] > start or times[-1] < stop:
        raise SimulationError("average: window %.4g-%.4g s outside the waveform" % (start, stop))
    total = 0.0
    for k in range(1, len(times)):
        left = max(times[k - 1], start)
        right = min(times[k], stop)
        if right <= left:
            continue
        span = times[k] - times[k - 1]
        value_left = values[k - 1] + (values[k] - values[k - 1]) * (left - times[k - 1]) / span
        value_right = values[k - 1] + (values[k] - values[k - 1]) * (right - times[k - 1]) / span
        total += 0.5 * (value_left + value_right) * (right - left)
    return total / (stop - start)


def duty(rising, falling):
    """Mean share of each period, rising crossing to rising crossing, spent above the level (%)."""
    shares = []
    for start, stop in zip(rising, rising[1:]):
        inside = [t for t in falling if start < t < stop]
        if len(inside) != 1:
            raise SimulationError("%d falling crossings in one period at %.4g s" % (len(inside), start))
        shares.append((inside[0] - start) / (stop - start) * 100.0)
    if not shares:
        raise SimulationError("no whole period to take the duty from")
    return sum(shares) / len(shares)


def loss_response(times, ref, ckr, lost, half, guard=1e-9):
    """Reference-loss figures of a run in which REF stops after its last rising edge.

    Returns (delay from that edge to REF_LOST's first rise after it, CKR rising crossings of half from guard after
    that edge to the end, and True if REF_LOST failed to clear after start-up or rose again while REF ran).
    REF is judged at its mean, 0 V; CKR and REF_LOST at half."""
    ref_rising = crossings(times, ref, 0.0, True)
    if not ref_rising:
        raise SimulationError("loss_response: REF never rose")
    last = ref_rising[-1]
    lost_rises = [t for t in crossings(times, lost, half, True) if t > last]
    if not lost_rises:
        raise SimulationError("loss_response: REF_LOST never rose after the last REF edge")
    late = len([t for t in crossings(times, ckr, half, True) if t > last + guard])
    cleared = [t for t in crossings(times, lost, half, False) if t < last]
    false_flag = not cleared or any(cleared[0] < t < last for t in crossings(times, lost, half, True))
    return lost_rises[0] - last, late, false_flag


def steady_swing(times, values, start, stop, least_pp, most_fall):
    """Peak-to-peak of values between start and stop, for a swing that must be large and not dying away.

    Fails when the window is empty, when the swing is under least_pp, or when the last third's peak-to-peak is more
    than most_fall (a share) below the first third's."""
    inside = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(inside) < 6 or stop <= start:
        raise SimulationError("steady_swing: %d points between %.4g and %.4g s" % (len(inside), start, stop))
    third = (stop - start) / 3.0
    first = [v for t, v in inside if t <= start + third]
    last = [v for t, v in inside if t >= stop - third]
    if len(first) < 2 or len(last) < 2:
        raise SimulationError("steady_swing: too few points in a third of %.4g-%.4g s" % (start, stop))
    swing = max(v for _, v in inside) - min(v for _, v in inside)
    if swing < least_pp:
        raise SimulationError("swing %.4g V pp under %.4g V pp: not oscillating" % (swing, least_pp))
    first_pp = max(first) - min(first)
    last_pp = max(last) - min(last)
    if last_pp < (1.0 - most_fall) * first_pp:
        raise SimulationError("swing falls from %.4g to %.4g V pp over the window: dying away"
                              % (first_pp, last_pp))
    return swing


def cycle_swing(times, values, start, period, cycles):
    """Mean over `cycles` whole periods from start of each period's peak-to-peak."""
    if len(times) != len(values) or cycles < 1 or period <= 0.0:
        raise SimulationError("cycle_swing: unequal sequences or no cycles")
    if not all(math.isfinite(v) for v in values):
        raise SimulationError("cycle_swing: a value is not finite")
    if not times or times[0] > start or times[-1] < start + cycles * period:
        raise SimulationError("cycle_swing: the run does not cover %d cycles from %.4g s" % (cycles, start))
    swings = []
    for k in range(cycles):
        opening, closing = start + k * period, start + (k + 1) * period
        inside = [v for t, v in zip(times, values) if opening <= t < closing]
        if len(inside) < 8:
            raise SimulationError("cycle_swing: %d points in cycle %d" % (len(inside), k))
        swings.append(max(inside) - min(inside))
    return sum(swings) / cycles


def supply_power(supplies):
    """Power drawn from the supplies, each given as (volts, mean current into the supply's positive terminal).

    A source delivering power has a negative current in ngspice's sign, so the power is minus the sum of the products;
    a result that is not positive means a sign or a probe is wrong, and fails."""
    if not supplies:
        raise SimulationError("supply_power: no supplies")
    power = -sum(volts * current for volts, current in supplies)
    if not math.isfinite(power) or power <= 0.0:
        raise SimulationError("supply_power: %.4g W is not a power drawn from the supplies" % power)
    return power


def farthest(values, reference=0.0):
    """The value farthest from reference, with its sign; the first of equals."""
    if not values:
        raise SimulationError("farthest: no values")
    if not all(math.isfinite(v) for v in values):
        raise SimulationError("farthest: a value is not finite")
    return max(values, key=lambda value: abs(value - reference))


def train_offsets(edges, start, period, periods, tolerance):
    """Offsets within one period of a train of edges measured over whole periods from start.

    Every period must hold the same number of edges at the same offsets within tolerance, else the train is not
    periodic and a window count built on it would be wrong, so it fails. Returns the first period's offsets."""
    if period <= 0 or periods < 1 or tolerance <= 0:
        raise SimulationError("train_offsets: period, periods and tolerance must be positive")
    found = []
    for k in range(periods):
        low = start + k * period
        found.append(sorted(e - low for e in edges if low <= e < low + period))
    for k, offsets in enumerate(found[1:], 1):
        if len(offsets) != len(found[0]):
            raise SimulationError("train_offsets: %d edges in period %d, %d in the first"
                                  % (len(offsets), k, len(found[0])))
        if any(abs(a - b) > tolerance for a, b in zip(offsets, found[0])):
            raise SimulationError("train_offsets: an edge of period %d moved by more than %.3g s" % (k, tolerance))
    return found[0]


def window_counts(offsets, period, span, guard, step):
    """Edges of a periodic train counted by a window opened at each release time over one period.

    A window opened at r counts the edges e + m period with r + guard < e + m period <= r + span. Returns
    (release, count) pairs for r = 0, step, 2 step, ... below period."""
    if period <= 0 or span <= 0 or step <= 0 or guard < 0 or guard >= span:
        raise SimulationError("window_counts: period, span and step must be positive and the guard inside the span")
    if any(not 0 <= e < period for e in offsets):
        raise SimulationError("window_counts: an offset lies outside one period")
    results = []
    for k in range(int(math.ceil(period / step - 1e-9))):
        release = k * step
        low, high = release + guard, release + span
        count = sum(math.floor((high - e) / period) - math.floor((low - e) / period) for e in offsets)
        results.append((release, count))
    return results


def settled_change(earlier, later, tolerance):
    """Largest change between two runs of held samples, one period apart; fails beyond tolerance."""
    if not earlier or len(earlier) != len(later):
        raise SimulationError("settled_change: %d and %d samples to compare" % (len(earlier), len(later)))
    change = max(abs(a - b) for a, b in zip(earlier, later))
    if change > tolerance:
        raise SimulationError("settled_change: held samples still move by %.4g V in one period" % change)
    return change


def carried_share(kicked_before, kicked, next_before, following, least):
    """Share of a kicked sample's step that the next sample carries.

    kicked_before and next_before are the same banks' samples one period earlier (the steady values); the step
    must be at least least, else the share is noise."""
    step = kicked - kicked_before
    if abs(step) < least:
        raise SimulationError("carried_share: the kick moved its sample by %.4g V only" % step)
    return (following - next_before) / step


def quiet_window_toggles(rises, flag_rises, release, span, window, period):
    """Toggles over a whole window from a shorter periodic run: the rises seen from release to release + span, the
    last period's rises repeated over the rest of the window, and one for each FLAG rise seen."""
    if span <= period or window < span or period <= 0:
        raise SimulationError("quiet_window_toggles: need period < span <= window")
    end = release + span
    seen = [x for x in rises if release < x <= end]
    last = [x for x in seen if x > end - period]
    flags = [x for x in flag_rises if release < x <= end]
    return len(seen) + len(last) * int(round((window - span) / period)) + len(flags)
