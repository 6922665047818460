import math

import numpy as np

F_REF = 200e6
F_VCO = 6.4e9
# Operating pump trim: code 01, the pump's nominal gain, puts the crossover inside the bandwidth row at every
# corner with the sampler gain that vcobuf gives (failure note 82).
TRIM = 1
TRIMS = 4


class LoopError(ValueError):
    pass


def field_for(trim):
    """CTRL's trim field for a pump trim code: the logic drives TRIM = field + TRIM (mod 4), so that a field of 0,
    CTRL's reset value, runs the pump at the operating code."""
    if trim not in range(TRIMS):
        raise LoopError("pump trim %r is not a code 0 to %d" % (trim, TRIMS - 1))
    return (trim - TRIM) % TRIMS


def gains(params, trim=TRIM):
    """The loop's symbols from a parameter dict, each checked for its physical range."""
    def need(name):
        if name not in params:
            raise LoopError("parameter %s missing" % name)
        value = float(params[name])
        if not math.isfinite(value):
            raise LoopError("parameter %s is not finite" % name)
        return value

    symbols = {
        "A_s": need("sampler_a_s"),
        "G_P": need("pump_g_p_%d" % trim),
        "G_I": need("pump_g_i_%d" % trim),
        "R_P": need("lpf_r_p"),
        "C_P": need("lpf_c_p"),
        "C_I": need("lpf_c_i"),
        "C2": need("lpf_c_2"),
        "K_P": need("osc_k_p"),
        "K_I": need("osc_k_i"),
        "m": need("sampler_memory"),
        "tau_P": need("pump_tau_p"),
        "tau_I": need("pump_tau_i"),
    }
    check(symbols)
    return symbols


def check(symbols):
    """Fails on a symbol missing, out of its physical range, or on paths of no gain or of opposite signs."""
    for name in ("A_s", "G_P", "G_I", "R_P", "C_P", "C_I", "C2", "K_P", "K_I", "m", "tau_P", "tau_I"):
        if name not in symbols or not math.isfinite(symbols[name]):
            raise LoopError("symbol %s missing or not finite" % name)
    for name in ("A_s", "R_P", "C_P", "C_I", "C2"):
        if symbols[name] <= 0:
            raise LoopError("%s = %g is not positive" % (name, symbols[name]))
    if not -1 < symbols["m"] < 1:
        raise LoopError("sampler memory %g is not a share between -1 and 1" % symbols["m"])
    for name in ("tau_P", "tau_I"):
        if symbols[name] < 0:
            raise LoopError("%s = %g s is negative" % (name, symbols[name]))
    proportional = symbols["G_P"] * symbols["K_P"]
    integral = symbols["G_I"] * symbols["K_I"]
    if proportional == 0 or integral == 0:
        raise LoopError("a path of the loop has no gain (G_P K_P = %g, G_I K_I = %g)" % (proportional, integral))
    if (proportional > 0) != (integral > 0):
        raise LoopError("the P path (G_P K_P = %g) and the I path (G_I K_I = %g) have opposite signs"
                        % (proportional, integral))


def memory_gain(z, m):
    """The sampler's memory, v_n = (1 - m) A_s phi_n + m v_(n-1), as a transfer of unit gain at z = 1."""
    return (1 - m) / (1 - m / z)


def open_loop(frequency, symbols, f_ref=F_REF):
    """L(j 2 pi f) of the sub-sampling loop in SS mode in its continuous approximation, which the supply-jitter
    estimate takes.

    L = A_s M(e^(sT)) H_0(s) [G_P R_P K_P / ((1 + s tau_P)(1 + s R_P C_P)) + G_I K_I / ((1 + s tau_I) s (C_I + C2))]
    2 pi / s, where M is the sampler's memory and H_0 the hold of a whole reference period, (1 - exp(-sT)) / (sT).
    The loop locks on whichever zero crossing makes its feedback negative, so the gains enter by magnitude."""
    check(symbols)
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    period = 1.0 / f_ref
    hold = (1 - np.exp(-s * period)) / (s * period)
    proportional = abs(symbols["G_P"] * symbols["K_P"]) * symbols["R_P"] / (
        (1 + s * symbols["tau_P"]) * (1 + s * symbols["R_P"] * symbols["C_P"]))
    integral = abs(symbols["G_I"] * symbols["K_I"]) / ((1 + s * symbols["tau_I"]) * s * (symbols["C_I"] + symbols["C2"]))
    memory = memory_gain(np.exp(s * period), symbols["m"])
    return symbols["A_s"] * memory * hold * (proportional + integral) * 2 * math.pi / s


# SAMPLED LOOP
# Between two reference edges the held sample u is constant, and the pump, the filter and the oscillator are linear in
# it, so x(t_n + t) = e^(A t) x(t_n) + integral of e^(A r) dr B u_n holds exactly. The states are the pump's two output
# currents (when they settle over a hold), VP, VC (C_I and C2 pooled by BYP), the tank's phase theta in rad, and a
# constant 1 that carries V_B and the free-running error.
STATES = ("i_p", "vp", "i_i", "vc", "theta", "one")


def expm(matrix):
    """e^M by scaling and squaring of its Taylor series; exact to double precision for the plant's small matrices."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0.25 else 0
    scaled = matrix / 2 ** squarings
    term = np.eye(len(matrix))
    total = term.copy()
    for k in range(1, 20):
        term = term @ scaled / k
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


def plant(symbols, ferr_hz=0.0, v_b=0.0, vp0=0.0, vc0=0.0, scale_p=1.0, scale_i=1.0):
    """(A, B) of dx/dt = A x + B u over the states of STATES, u the held sample (V).

    The tank runs at ferr_hz plus K_P (VP - vp0) plus K_I (VC - vc0) from its harmonic; with the defaults the states
    are excursions. A pump whose tau is zero drives its node directly, and its current state stays at zero. scale_p and
    scale_i multiply G_P and G_I."""
    check(symbols)
    index = {name: k for k, name in enumerate(STATES)}
    a = np.zeros((len(STATES), len(STATES)))
    b = np.zeros(len(STATES))
    c_p, r_p = symbols["C_P"], symbols["R_P"]
    c_int = symbols["C_I"] + symbols["C2"]
    for current, node, gain, tau, capacitance in (("i_p", "vp", symbols["G_P"] * scale_p, symbols["tau_P"], c_p),
                                                 ("i_i", "vc", symbols["G_I"] * scale_i, symbols["tau_I"], c_int)):
        if tau > 0:
            a[index[current], index[current]] = -1 / tau
            b[index[current]] = gain / tau
            a[index[node], index[current]] = 1 / capacitance
        else:
            b[index[node]] = gain / capacitance
    a[index["vp"], index["vp"]] = -1 / (r_p * c_p)
    a[index["vp"], index["one"]] = v_b / (r_p * c_p)
    a[index["theta"], index["vp"]] = 2 * math.pi * symbols["K_P"]
    a[index["theta"], index["vc"]] = 2 * math.pi * symbols["K_I"]
    a[index["theta"], index["one"]] = 2 * math.pi * (ferr_hz - symbols["K_P"] * vp0 - symbols["K_I"] * vc0)
    return a, b


def discrete(a, b, span):
    """(e^(A span), integral over span of e^(A r) dr B), from one exponential of the augmented matrix."""
    size = len(a)
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a * span
    augmented[:size, size] = b * span
    grown = expm(augmented)
    return grown[:size, :size], grown[:size, size]


def sampled_open_loop(frequency, symbols, f_ref=F_REF):
    """L(e^(j 2 pi f T)) of the loop sampled at the reference edges, T = 1 / f_ref, in its z-domain form.

    The error phi_n at an edge is held as v_n = A_s [(1 - m) phi_n + m v_(n-1) / A_s] for the next period; the tank's
    phase at the next edge follows from the exact solution of the pump, filter and oscillator over the hold. The
    gains enter by magnitude, as the loop locks on the zero that makes its feedback negative."""
    magnitudes = dict(symbols)
    for name in ("G_P", "G_I", "K_P", "K_I"):
        magnitudes[name] = abs(symbols[name])
    a, b = plant(magnitudes)
    keep = [k for k, name in enumerate(STATES) if name != "one"]
    phi, gamma = discrete(a[np.ix_(keep, keep)], b[keep], 1.0 / f_ref)
    theta = [STATES[k] for k in keep].index("theta")
    z = np.atleast_1d(np.exp(2j * math.pi * np.asarray(frequency, dtype=float) / f_ref))
    system = z[:, None, None] * np.eye(len(keep)) - phi
    response = np.linalg.solve(system, np.broadcast_to(gamma.astype(complex), (len(z), len(keep)))[..., None])
    loop = magnitudes["A_s"] * memory_gain(z, magnitudes["m"]) * response[:, theta, 0]
    return loop if np.ndim(frequency) else loop[0]


def crossing(frequencies, values, level):
    """First frequency where values falls through level, interpolated on a log scale."""
    for k in range(1, len(frequencies)):
        if values[k - 1] >= level > values[k]:
            a, b = math.log(values[k - 1]), math.log(values[k])
            x0, x1 = math.log(frequencies[k - 1]), math.log(frequencies[k])
            return math.exp(x0 + (x1 - x0) * (math.log(level) - a) / (b - a))
    return None


def figures(symbols, f_ref=F_REF, low=1e4, high=None, points=4000):
    """Closed-loop -3 dB bandwidth (Hz), phase margin (deg), crossover (Hz) and the zero f_z (Hz) of the sampled
    loop, up to half the reference frequency."""
    if high is None:
        high = f_ref / 2
    frequencies = np.logspace(math.log10(low), math.log10(high), points)
    loop = sampled_open_loop(frequencies, symbols, f_ref)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise LoopError("loop gain %.3g at %.3g Hz: no crossover inside the band" % (magnitude[0], low))
    cross = crossing(frequencies, magnitude, 1.0)
    if cross is None:
        raise LoopError("the loop gain does not fall through 1 below %.3g Hz" % high)
    # A type-II loop starts near -180 degrees, so the phase is unwrapped from there.
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * math.floor((phase[0] + 270.0) / 360.0)
    margin = 180.0 + float(np.interp(math.log(cross), np.log(frequencies), phase))
    closed = np.abs(loop / (1 + loop))
    bandwidth = crossing(frequencies, closed / closed[0], 1 / math.sqrt(2))
    if bandwidth is None:
        raise LoopError("the closed loop does not fall 3 dB below %.3g Hz" % high)
    zero = abs(symbols["G_I"] * symbols["K_I"]) / (
        2 * math.pi * abs(symbols["G_P"] * symbols["K_P"]) * symbols["R_P"] * (symbols["C_I"] + symbols["C2"]))
    return {"bw_hz": bandwidth, "pm_deg": margin, "fc_hz": cross, "fz_hz": zero}


def trajectory(symbols, preset, count, scale_p=1.0, scale_i=1.0, read_delay=0.0, f_ref=F_REF):
    """The sampled loop started from a run's preset, edge by edge: a dict an edge with error_deg, the held sample
    held_v it takes, and vp_v and vi_v read_delay after it.

    preset: error_deg (the first edge's error), ferr_hz (the tank's frequency less its harmonic with VP and VI at the
    preset), vp_v and vi_v at the start, and v_b (VP's bias). As the plant of model/sv starts, the tank locks on the
    zero that makes the feedback negative, the held sample before the first edge is the one that holds VP at vp_v,
    and the pump's currents have followed it. scale_p and scale_i multiply G_P and G_I."""
    check(symbols)
    for key in ("error_deg", "ferr_hz", "vp_v", "vi_v", "v_b"):
        if key not in preset or not math.isfinite(float(preset[key])):
            raise LoopError("preset %s missing or not finite" % key)
    if count < 1 or not 0 <= read_delay < 1.0 / f_ref:
        raise LoopError("trajectory of %d edges read %g s after each" % (count, read_delay))
    a, b = plant(symbols, preset["ferr_hz"], preset["v_b"], preset["vp_v"], preset["vi_v"], scale_p, scale_i)
    period = 1.0 / f_ref
    step, step_in = discrete(a, b, period)
    early, early_in = discrete(a, b, read_delay)
    lock = math.pi if symbols["G_P"] * symbols["K_P"] > 0 else 0.0
    g_p = symbols["G_P"] * scale_p
    held = (preset["vp_v"] - preset["v_b"]) / (g_p * symbols["R_P"])
    state = np.zeros(len(STATES))
    state[STATES.index("vp")] = preset["vp_v"]
    state[STATES.index("vc")] = preset["vi_v"]
    state[STATES.index("theta")] = math.radians(preset["error_deg"])
    state[STATES.index("one")] = 1.0
    if symbols["tau_P"] > 0:
        state[STATES.index("i_p")] = g_p * held
    if symbols["tau_I"] > 0:
        state[STATES.index("i_i")] = symbols["G_I"] * scale_i * held
    found = []
    for edge in range(count):
        error = state[STATES.index("theta")]
        held = (1 - symbols["m"]) * symbols["A_s"] * math.sin(lock + error) + symbols["m"] * held
        read = early @ state + early_in * held
        found.append({"edge": edge, "time_s": edge * period, "error_deg": math.degrees(error), "held_v": held,
                      "vp_v": read[STATES.index("vp")], "vi_v": read[STATES.index("vc")]})
        state = step @ state + step_in * held
    return found


def scale_window(symbols, k_i_points, bw_range, pm_least, span=(0.5, 1.6), step=0.02, resolution=1e-3):
    """The range of one factor on G_P and G_I together (the pump's output ratios or its trim) over which every point
    of k_i_points keeps its bandwidth inside bw_range (Hz) and its phase margin at pm_least (deg) or more: the
    factors of span that serve, on a grid of step, each end refined by bisection to resolution. None when no factor
    of the grid serves."""
    low, high = bw_range

    def serves(scale):
        for k_i in k_i_points:
            found = figures(dict(symbols, G_P=symbols["G_P"] * scale, G_I=symbols["G_I"] * scale, K_I=k_i))
            if not (low <= found["bw_hz"] <= high and found["pm_deg"] >= pm_least):
                return False
        return True

    grid = list(np.arange(span[0], span[1] + step / 2, step))
    chosen = [k for k, scale in enumerate(grid) if serves(scale)]
    if not chosen:
        return None

    def edge(inside, outside):
        while abs(outside - inside) > resolution:
            middle = (inside + outside) / 2
            if serves(middle):
                inside = middle
            else:
                outside = middle
        return inside

    first, last = chosen[0], chosen[-1]
    lowest = grid[first] if first == 0 else edge(grid[first], grid[first - 1])
    highest = grid[last] if last == len(grid) - 1 else edge(grid[last], grid[last + 1])
    return float(lowest), float(highest)


def supply_pushing(frequency, params):
    """Oscillator pushing (Hz/V, complex) by VREG ripple at frequency, VI and VP moving as the filter makes them.

    VC and VI ride on C_I, which returns to VREG, so they follow VREG whole; VP sits on R_P from V_B, a fixed share of
    VREG with no decoupling, and on C_P to VREG."""
    tau = params["lpf_r_p"] * params["lpf_c_p"]
    share = params["lpf_v_b"] / params["osc_vreg0"]
    s = 2j * math.pi * frequency
    vp_follows = (share + s * tau) / (1 + s * tau)
    return params["osc_k_vreg"] + params["osc_k_i"] + params["osc_k_p"] * vp_follows


def supply_jitter_pp(frequency, vreg_peak, pushing, symbols, f_ref=F_REF, f_vco=F_VCO):
    """Peak-to-peak time error (s) of the tank for a sine of vreg_peak (V) on VREG at frequency (Hz).

    The ripple moves the frequency by |pushing| vreg_peak, a phase of that over frequency, and the loop leaves
    |1 - H| = |1 / (1 + L)| of it."""
    loop_gain = open_loop(np.array([frequency]), symbols, f_ref)[0]
    phase = abs(pushing) * vreg_peak / frequency * abs(1 / (1 + loop_gain))
    return 2 * phase / (2 * math.pi * f_vco)
