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
    }
    for name in ("A_s", "R_P", "C_P", "C_I", "C2"):
        if symbols[name] <= 0:
            raise LoopError("%s = %g is not positive" % (name, symbols[name]))
    proportional = symbols["G_P"] * symbols["K_P"]
    integral = symbols["G_I"] * symbols["K_I"]
    if proportional == 0 or integral == 0:
        raise LoopError("a path of the loop has no gain (G_P K_P = %g, G_I K_I = %g)" % (proportional, integral))
    if (proportional > 0) != (integral > 0):
        raise LoopError("the P path (G_P K_P = %g) and the I path (G_I K_I = %g) have opposite signs"
                        % (proportional, integral))
    return symbols


def open_loop(frequency, symbols, f_ref=F_REF):
    """L(j 2 pi f) of the sub-sampling loop in SS mode.

    L = A_s H_0(s) [G_P R_P / (1 + s R_P C_P) K_P + G_I K_I / (s (C_I + C2))] 2 pi / s, where H_0 is the hold of a
    whole reference period, (1 - exp(-s T)) / (s T). The loop locks on whichever zero crossing makes its feedback
    negative, so the gains enter by magnitude."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    period = 1.0 / f_ref
    hold = (1 - np.exp(-s * period)) / (s * period)
    proportional = abs(symbols["G_P"] * symbols["K_P"]) * symbols["R_P"] / (1 + s * symbols["R_P"] * symbols["C_P"])
    integral = abs(symbols["G_I"] * symbols["K_I"]) / (s * (symbols["C_I"] + symbols["C2"]))
    return symbols["A_s"] * hold * (proportional + integral) * 2 * math.pi / s


def crossing(frequencies, values, level):
    """First frequency where values falls through level, interpolated on a log scale."""
    for k in range(1, len(frequencies)):
        if values[k - 1] >= level > values[k]:
            a, b = math.log(values[k - 1]), math.log(values[k])
            x0, x1 = math.log(frequencies[k - 1]), math.log(frequencies[k])
            return math.exp(x0 + (x1 - x0) * (math.log(level) - a) / (b - a))
    return None


def figures(symbols, f_ref=F_REF, low=1e4, high=None, points=4000):
    """Closed-loop -3 dB bandwidth (Hz), phase margin (deg), crossover (Hz) and the zero f_z (Hz)."""
    if high is None:
        high = f_ref / 2
    frequencies = np.logspace(math.log10(low), math.log10(high), points)
    loop = open_loop(frequencies, symbols, f_ref)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise LoopError("loop gain %.3g at %.3g Hz: no crossover inside the band" % (magnitude[0], low))
    cross = crossing(frequencies, magnitude, 1.0)
    if cross is None:
        raise LoopError("the loop gain does not fall through 1 below %.3g Hz" % high)
    at_cross = open_loop(np.array([cross]), symbols, f_ref)[0]
    margin = 180.0 + math.degrees(np.angle(at_cross))
    closed = np.abs(loop / (1 + loop))
    bandwidth = crossing(frequencies, closed / closed[0], 1 / math.sqrt(2))
    if bandwidth is None:
        raise LoopError("the closed loop does not fall 3 dB below %.3g Hz" % high)
    zero = abs(symbols["G_I"] * symbols["K_I"]) / (
        2 * math.pi * abs(symbols["G_P"] * symbols["K_P"]) * symbols["R_P"] * (symbols["C_I"] + symbols["C2"]))
    return {"bw_hz": bandwidth, "pm_deg": margin, "fc_hz": cross, "fz_hz": zero}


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
