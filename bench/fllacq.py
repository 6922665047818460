"""fllacq bench: acquisition of the helper loop (FLL mode, R_Z not bypassed) from 50 MHz above and below 6.4 GHz.

Transistors: pfd, fllpump and lpf (BYP_H and PRE_H low). Stand-in: the oscillator and its divide-by-32 chain are
model/spice/vcodiv.spice, a phase integrator at f(VI)/32 whose sine drives a copy of tspcdiv4's two output inverters
(1.2 V CMOS, about 30 ps edges). f(VI) is a cubic fit of the oscillator's frequency measured in this run by the vco
bench's own decks (bench/vco.py: the vco and the tank's real next stages on transistors) at five VI points from
0.5 to 2.0 V, the helper loop's whole range, on the band that holds 6.4 GHz. VP is not in the fit: the gmpump is
off in FLL mode, so the filter holds VP at its bias.
Integration: trapezoidal with xmu = 0.45. Plain trapezoidal steps of 100 ps on nodes whose own time constant is a few
ps leave an error that changes sign every step and hardly decays; the run from below then stopped on a time step.
Longer step limits, Gear, backward Euler and looser tolerances either stopped at a divided edge or saved at most 15 %
of the Newton iterations, so the 100 ps limit and the default tolerances stay (failure note 105).
Drive: R is a 200 MHz clock from a 50 ohm source with 50 ps edges through two sg13_lv inverters (the CKR buffer).
Bias: IB of the fllpump is 50 uA from VDDH. VREG is 2.5 V through 0.5 ohm and carries the ldo's own output capacitor
(eight 50 pF cap_cmim plates), as in the top. Without that capacitor VREG's only capacitance to ground is some 0.1 pF
through the filter, a time constant of about 50 fs behind the 0.5 ohm, and the run from below stopped on a time step at
node vreg once the lpf had both its bypass dummies and its 1.15 scaling (failure note 106). VC and VI start (.ic)
where the fit gives 6.4 GHz + 50 MHz in one run and 6.4 GHz - 50 MHz in the other; each run lasts 6 us, 1 us past
the 5 us limit, so that a loop which only passes through the band at 5 us, or cycles through it, leaves it again
before the end.
The longest stay inside +-1 MHz of a +-2 MHz cycle is a sixth of its period, so the 1 us tail shows any such cycle
up to 6 us long; the helper loop crosses over near 0.5 MHz.

Figures:
  fll_settle_us   us   the later of the two runs' settling times: the time of the last sample with |f - 6.4 GHz|
                       >= 1 MHz, f from the fit at VI(t), so f stays inside from there to the end of the run
                       (a run that ends outside that band fails the bench)
  fll_err_mhz     MHz  the larger of the two runs' |mean f - 6.4 GHz| over the last 1 us (5 to 6 us), the mean taken
                       from the stand-in's phase (divided cycles counted over that microsecond, times 32)
  fll_ki_mhz_per_v  MHz/V  slope of the fit at 6.4 GHz
"""

import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import sim  # noqa: E402
import vco  # noqa: E402

TARGET_HZ = 6.4e9
OFFSET_HZ = 50e6
BAND_HZ = 1e6
DIVIDE = 32
STOP_US = 6.0
MEAN_US = 1.0
GRID = [vco.VI_LOW + 0.375 * k for k in range(5)]
VI_CENTRE = 1.25

# ldo output capacitor on VREG
LDO_LOAD = "".join("XCO%d vreg 0 cap_cmim w=183u l=183u\n" % k for k in range(1, 9))


def ends(corner, band):
    runs = vco.measure_runs(corner, [(band, vco.VI_LOW, vco.VP_QUIESCENT), (band, vco.VI_HIGH, vco.VP_QUIESCENT)],
                            "end%d" % band)
    return [run["f_hz"] for run in runs]


def find_band(corner):
    """The band that holds 6.4 GHz nearest its centre, and each measured band's frequencies at VI = 0.5 and 2.0 V.

    A set bit lowers the frequency, so the search walks."""
    ranges = {}
    band = vco.BANDS // 2
    while True:
        ranges[band] = ends(corner, band)
        low, high = sorted(ranges[band])
        if low <= TARGET_HZ <= high:
            break
        band += 1 if TARGET_HZ < low else -1
        if band < 0 or band >= vco.BANDS or band in ranges:
            raise sim.SimulationError("no band holds 6.4 GHz at %s" % corner.name)
    low, high = sorted(ranges[band])
    neighbour = band + 1 if TARGET_HZ - low < high - TARGET_HZ else band - 1
    if 0 <= neighbour < vco.BANDS:
        ranges[neighbour] = ends(corner, neighbour)
        n_low, n_high = sorted(ranges[neighbour])
        if n_low <= TARGET_HZ <= n_high and abs((n_low + n_high) / 2 - TARGET_HZ) < abs((low + high) / 2 - TARGET_HZ):
            band = neighbour
    return band, ranges[band]


def fit_band(corner, band, end_freqs):
    """Cubic fit of f against VI - 1.25 V on the band: the two end runs of the search and three runs between."""
    runs = vco.measure_runs(corner, [(band, vi, vco.VP_QUIESCENT) for vi in GRID[1:-1]], "grid%d" % band)
    freqs = [end_freqs[0]] + [run["f_hz"] for run in runs] + [end_freqs[1]]
    for vi, f in zip(GRID, freqs):
        print("band %d VI %.3f V: %.4f GHz" % (band, vi, f / 1e9), file=sys.stderr)
    if not all(b > a for a, b in zip(freqs, freqs[1:])):
        raise sim.SimulationError("f(VI) is not monotonic on band %d" % band)
    k3, k2, k1, f0 = numpy.polyfit([vi - VI_CENTRE for vi in GRID], freqs, 3)
    return f0, k1, k2, k3


def frequency(coefficients, vi):
    f0, k1, k2, k3 = coefficients
    x = vi - VI_CENTRE
    return f0 + k1 * x + k2 * x ** 2 + k3 * x ** 3


def vi_for(coefficients, target):
    """VI in [0.5, 2.0] V where the fit gives target, by bisection on the monotonic fit."""
    low, high = vco.VI_LOW, vco.VI_HIGH
    if not frequency(coefficients, low) <= target <= frequency(coefficients, high):
        raise sim.SimulationError("%.4g GHz is outside the band's fit" % (target / 1e9))
    for _ in range(60):
        middle = (low + high) / 2
        if frequency(coefficients, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def acquisition_deck(corner, coefficients, vi_start):
    f0, k1, k2, k3 = coefficients
    body = """
VREGS vreg_s 0 2.5
RREG vreg_s vreg 0.5
{load}VDDS vdd 0 {vdd}
VDDH vddh 0 {vddh}
IBIAS vddh ib 50u
VREF r0 0 pulse(0 {vdd} 10n 50p 50p 2.45n 5n)
RREF r0 r1 50
XR0 r2 r1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XR1 r2 r1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XR2 ckr r2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XR3 ckr r2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
VEN en 0 {vdd}
VLO lo 0 0
XOSC vi vp div vdd 0 vcodiv f0={f0} vi0={vi0} k1={k1} k2={k2} k3={k3}
XPFD vdd 0 ckr div en up dn pfd
XPUMP vreg vdd 0 up dn en vi ib fllpump
XLPF vreg 0 ip ii vp vi vc lo lo lpf
.ic v(vi)={vi} v(vc)={vi} v(xosc.ph)=0
.options method=trap xmu=0.45
.tran 1n {stop}u 0 100p
""".format(load=LDO_LOAD, vdd=corner.vdd, vddh=corner.vddh, f0="%.10g" % f0, vi0=VI_CENTRE, k1="%.10g" % k1,
           k2="%.10g" % k2, k3="%.10g" % k3, vi=vi_start, stop=STOP_US)
    control = """
run
linearize v(vi) v(xosc.ph)
wrdata acquisition.txt v(vi) v(xosc.ph)
"""
    title = "helper-loop acquisition from VI %.4f V" % vi_start
    return sim.deck_text(corner, title, body, includes=["model/spice/vcodiv.spice"], control=control)


def settle_time(times, errors, band):
    """Time of the last sample at least band away from zero; fails when the last sample is outside."""
    if len(times) != len(errors) or len(times) < 2:
        raise sim.SimulationError("settle_time: need two equal sequences of at least two samples")
    if not all(math.isfinite(error) for error in errors):
        raise sim.SimulationError("settle_time: a frequency error is not finite")
    if abs(errors[-1]) >= band:
        raise sim.SimulationError("still %.4g MHz off at the end of the run, %.4g s" % (errors[-1] / 1e6, times[-1]))
    settle = times[0]
    for t, error in zip(times, errors):
        if abs(error) >= band:
            settle = t
    return settle


def settle_and_error(folder, coefficients):
    times, vi, phase = sim.read_columns(os.path.join(folder, "acquisition.txt"), 2)
    if times[-1] < STOP_US * 1e-6 * 0.999:
        raise sim.SimulationError("%s stopped at %g s" % (folder, times[-1]))
    errors = [frequency(coefficients, v) - TARGET_HZ for v in vi]
    settle = settle_time(times, errors, BAND_HZ)
    start = times[-1] - MEAN_US * 1e-6
    k = min(range(len(times)), key=lambda i: abs(times[i] - start))
    mean = DIVIDE * (phase[-1] - phase[k]) / (times[-1] - times[k])
    return settle, mean - TARGET_HZ


def bench():
    corner = sim.Corner()
    band, end_freqs = find_band(corner)
    coefficients = fit_band(corner, band, end_freqs)
    starts = [vi_for(coefficients, TARGET_HZ + sign * OFFSET_HZ) for sign in (1, -1)]
    jobs = [(os.path.join(corner.folder, "acquire_%s" % name), acquisition_deck(corner, coefficients, vi))
            for name, vi in zip(("above", "below"), starts)]
    sim.run_decks(jobs)
    settles, errors = [], []
    for (folder, _), vi in zip(jobs, starts):
        settle, error = settle_and_error(folder, coefficients)
        print("%s: VI start %.4f V, settled %.3f us, mean error %.4f MHz" % (os.path.basename(folder), vi,
              settle * 1e6, error / 1e6), file=sys.stderr)
        settles.append(settle)
        errors.append(error)
    sim.report("fll_settle_us", measure.farthest(settles) * 1e6)
    sim.report("fll_err_mhz", abs(measure.farthest(errors)) / 1e6)
    slope = (frequency(coefficients, vi_for(coefficients, TARGET_HZ) + 1e-3)
             - frequency(coefficients, vi_for(coefficients, TARGET_HZ) - 1e-3)) / 2e-3
    sim.report("fll_ki_mhz_per_v", slope / 1e6)


if __name__ == "__main__":
    sim.main(bench)
