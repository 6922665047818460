"""vco bench: tuning range, band overlap, tuning gains, amplitude and tail current of the oscillator.

Transistors: vco with its coil_pi, vcobuf and div2q. Bench sources stand for the rest: VREG is a 2.5 V source
through 0.5 ohm (one for the vco, one for its loads, so that the vco's own current can be read), IBT and IBD are
50 uA each from the 3.3 V input (bgr's mirrors), VI and VP are DC sources (the lpf holds them on its caps), and the
bank bits are VREG-level DC levels.
Load: the tank carries vcobuf, whose outputs carry 2 x 40 fF a side (sspd and lockdet inputs) plus 10 fF of wire,
and div2q's clock input, whose six outputs carry 20 fF each.
The oscillator decks carry the loop deck's options (3 ps steps, rshunt = 1e12 ohm, abstol 1e-10, vntol 1e-5), so
that the VI found here gives the same frequency in the loop: the trapezoidal step itself pulls a simulated tank by
(omega h)^2/12. Without rshunt the first operating-point attempt reports a singular matrix at the vco's bias taps.
Start: a 200 uA, 50 ps current kick across the tank; 6 ns run; the frequency comes from the interpolated rising
zero crossings of v(TP) - v(TN) over the last 2 ns.

Runs: every band (0..7, a set bit lowers the frequency) at VI = 0.5 and 2.0 V with VP = 1.25 V; then, on the band
that holds 6.4 GHz, VI from 0.5 to 2.0 V in steps of 0.375 V, VI at +-0.05 V around 6.4 GHz and VP at 1.25 +- 0.1 V;
one AC run of vcobuf for its reverse isolation.

Figures:
  fmin_ghz         GHz    lowest frequency of all runs (top band, VI = 0.5 V)
  fmax_ghz         GHz    highest frequency of all runs (band 0, VI = 2.0 V)
  overlap_min_pct  %      least overlap of adjacent bands over the 7 pairs, as a share of the band step; the step is
                          the difference of the two bands' range centres; a gap prints negative
  step_min_mhz, step_max_mhz   MHz   least and largest band step
  span_min_steps   1      least band span (VI 0.5 to 2.0 V) divided by the larger of its two adjacent steps
  band_6g4         1      band that holds 6.4 GHz nearest its range centre
  vi_6g4_v         V      VI that gives 6.4 GHz on that band
  ki_mhz_per_v     MHz/V  df/dVI there
  kp_mhz_per_v     MHz/V  df/dVP there, VP = 1.25 V
  tank_vpp_diff    V      peak-to-peak of v(TP) - v(TN) there
  itail_ma         mA     vco's own supply current there (the pair's tail)
  buf_out_dc_v     V      vcobuf output DC level there
  buf_out_vpp_diff V      peak-to-peak of v(SP) - v(SN) there
  buf_isolation_db dB     vcobuf reverse isolation at 6.4 GHz: differential tank voltage over a differential
                          signal forced on SP/SN, the tank nodes terminated by the bare coil's 161 ohm a side

Imported by the loop bench: vi_for_frequency(corner, band, target_hz=6.4e9) measures one band at the current
corner with these loads and returns {vi, ki_hz_per_v, kp_hz_per_v, amplitude_v}; tank_loads() gives the SPICE
lines of the tank's loads and their sources, on nodes tp and tn.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import sim  # noqa: E402

VREG = 2.5
VP_QUIESCENT = 1.25
VI_LOW = 0.5
VI_HIGH = 2.0
BANDS = 8
STOP_NS = 6.0
MEASURE_NS = 2.0
STEP_PS = 3.0
COIL_OHM_A_SIDE = 161.0


def tank_loads():
    """SPICE lines: vcobuf and div2q on the tank nodes tp and tn, with their loads and their own supply."""
    return "\n".join([
        "VSUP_LOAD vsupl 0 {vreg}".format(vreg=VREG),
        "RSUP_LOAD vsupl vregl 0.5",
        "XBUF vregl 0 tp tn sp sn vcobuf",
        "CSP_SAMP sp 0 40f",
        "CSP_LOCK sp 0 40f",
        "CSP_WIRE sp 0 10f",
        "CSN_SAMP sn 0 40f",
        "CSN_LOCK sn 0 40f",
        "CSN_WIRE sn 0 10f",
        "IBD vddh ibd 50u",
        "XDIV vregl 0 tp tn dip din dqp dqn dtp dtn ibd div2q",
        "CDIP dip 0 20f",
        "CDIN din 0 20f",
        "CDQP dqp 0 20f",
        "CDQN dqn 0 20f",
        "CDTP dtp 0 20f",
        "CDTN dtn 0 20f",
    ])


def bits(band):
    """VREG-level levels of B2_H, B1_H, B0_H for a band code."""
    return [VREG if (band >> k) & 1 else 0.0 for k in (2, 1, 0)]


def oscillator_deck(corner, band, vi, vp):
    b2, b1, b0 = bits(band)
    body = "\n".join([
        "VDDH vddh 0 {vddh}".format(vddh=corner.vddh),
        "VSUP_VCO vsup 0 {vreg}".format(vreg=VREG),
        "RSUP_VCO vsup vreg 0.5",
        "IBT vddh ibt 50u",
        "VVI vi 0 {vi}".format(vi=vi),
        "VVP vp 0 {vp}".format(vp=vp),
        "VB2 b2 0 {b}".format(b=b2),
        "VB1 b1 0 {b}".format(b=b1),
        "VB0 b0 0 {b}".format(b=b0),
        "VEN en 0 0",
        "XVCO vreg 0 tp tn vp vi b2 b1 b0 en ibt vco",
        tank_loads(),
        "IKICK tp tn pulse(0 200u 0 10p 10p 50p 1)",
        ".options method=trap rshunt=1e12 abstol=1e-10 vntol=1e-5",
        ".tran {s}p {t}n 0 {s}p".format(s=STEP_PS, t=STOP_NS),
    ])
    start = STOP_NS - MEASURE_NS
    control = "\n".join([
        "run",
        "let vd = v(tp) - v(tn)",
        "let vs = v(sp) - v(sn)",
        "wrdata tank.txt vd vs v(sp)",
        "meas tran ivco avg i(VSUP_VCO) from={a}n to={b}n".format(a=start, b=STOP_NS),
        "let itail_ma = -ivco * 1000",
        "print itail_ma",
    ])
    title = "vco band %d, VI %.3f V, VP %.3f V" % (band, vi, vp)
    return sim.deck_text(corner, title, body, control=control)


def rising_crossings(times, values, start):
    """Interpolated times at which values rises through zero, at or after start."""
    return [t for t in measure.crossings(times, values, 0.0, True) if t >= start]


def crossing_frequency(times, values, start):
    """Frequency from the rising zero crossings after start; fails with fewer than four."""
    found = rising_crossings(times, values, start)
    if len(found) < 4:
        raise sim.SimulationError("%d rising zero crossings after %.3g s: not oscillating" % (len(found), start))
    return (len(found) - 1) / (found[-1] - found[0])


def window(times, values, start):
    return [v for t, v in zip(times, values) if t >= start]


def measure_runs(corner, points, tag):
    """Run (band, vi, vp) points; return a list of dicts with f_hz, vpp, itail_ma, out_dc, out_vpp."""
    jobs = []
    for number, (band, vi, vp) in enumerate(points):
        folder = os.path.join(corner.folder, "%s_%02d_b%d_vi%.3f_vp%.3f" % (tag, number, band, vi, vp))
        jobs.append((folder, oscillator_deck(corner, band, vi, vp)))
    results = sim.run_decks(jobs)
    start = (STOP_NS - MEASURE_NS) * 1e-9
    measured = []
    for (folder, _), values, point in zip(jobs, results, points):
        times, tank, out, sp = sim.read_columns(os.path.join(folder, "tank.txt"), 3)
        tail = window(times, tank, start)
        outs = window(times, out, start)
        level = window(times, sp, start)
        measured.append({
            "band": point[0], "vi": point[1], "vp": point[2],
            "f_hz": crossing_frequency(times, tank, start),
            "vpp": max(tail) - min(tail),
            "itail_ma": sim.need(values, "itail_ma", folder),
            "out_dc": sum(level) / len(level),
            "out_vpp": max(outs) - min(outs),
        })
    return measured


def interpolate_crossing(xs, ys, target):
    """x where the piecewise-linear y(x) first meets target; None outside the range."""
    for k in range(1, len(xs)):
        y0, y1 = ys[k - 1], ys[k]
        if (y0 - target) * (y1 - target) <= 0.0 and y1 != y0:
            return xs[k - 1] + (xs[k] - xs[k - 1]) * (target - y0) / (y1 - y0)
    return None


def vi_for_frequency(corner, band, target_hz=6.4e9):
    """On one band at this corner (VP = 1.25 V, the bench's loads): the VI that gives target_hz, with K_I and K_P
    there and the tank's differential peak-to-peak amplitude.

    VI is swept 0.5 to 2.0 V in 0.375 V steps and interpolated, then refined from two runs at +-0.05 V, which also
    give K_I; two runs at VP = 1.25 +- 0.1 V give K_P. Fails if the band does not reach target_hz in [0.5, 2.0] V.
    Returns a dict: vi (V), ki_hz_per_v, kp_hz_per_v (Hz/V), amplitude_v (V pp differential), f_hz, itail_ma,
    out_dc_v and out_vpp_diff (vcobuf output), measured at vi."""
    return gains_at(corner, band, target_hz, "k")


def gains_at(corner, band, target_hz, tag):
    grid = [VI_LOW + 0.375 * k for k in range(5)]
    coarse = measure_runs(corner, [(band, vi, VP_QUIESCENT) for vi in grid], tag + "sweep")
    vi = interpolate_crossing(grid, [m["f_hz"] for m in coarse], target_hz)
    if vi is None:
        raise sim.SimulationError("band %d does not reach %.4g GHz for VI in [%.2f, %.2f] V at %s"
                                  % (band, target_hz / 1e9, VI_LOW, VI_HIGH, corner.name))
    delta_vi, delta_vp = 0.05, 0.1
    low, high = max(VI_LOW, vi - delta_vi), min(VI_HIGH, vi + delta_vi)
    fine = measure_runs(corner, [
        (band, low, VP_QUIESCENT), (band, high, VP_QUIESCENT),
        (band, vi, VP_QUIESCENT - delta_vp), (band, vi, VP_QUIESCENT + delta_vp),
        (band, vi, VP_QUIESCENT)], tag + "gain")
    ki = (fine[1]["f_hz"] - fine[0]["f_hz"]) / (high - low)
    kp = (fine[3]["f_hz"] - fine[2]["f_hz"]) / (2 * delta_vp)
    refined = interpolate_crossing([low, high], [fine[0]["f_hz"], fine[1]["f_hz"]], target_hz)
    centre = fine[4]
    return {
        "vi": vi if refined is None else refined,
        "ki_hz_per_v": ki,
        "kp_hz_per_v": kp,
        "amplitude_v": centre["vpp"],
        "f_hz": centre["f_hz"],
        "itail_ma": centre["itail_ma"],
        "out_dc_v": centre["out_dc"],
        "out_vpp_diff": centre["out_vpp"],
    }


def band_ranges(measured):
    """{band: (low_hz, high_hz)} from the runs at the two ends of VI."""
    ranges = {}
    for band in range(BANDS):
        freqs = [m["f_hz"] for m in measured if m["band"] == band]
        if len(freqs) != 2:
            raise sim.SimulationError("band %d has %d end runs, expected 2" % (band, len(freqs)))
        ranges[band] = (min(freqs), max(freqs))
    return ranges


def overlaps(ranges):
    """For each adjacent pair: (overlap of the two ranges / step between their centres) in %, and the step."""
    pairs = []
    for band in range(BANDS - 1):
        a_low, a_high = ranges[band]
        b_low, b_high = ranges[band + 1]
        step = abs((a_low + a_high) / 2.0 - (b_low + b_high) / 2.0)
        if step <= 0.0:
            raise sim.SimulationError("bands %d and %d have the same centre" % (band, band + 1))
        overlap = min(a_high, b_high) - max(a_low, b_low)
        pairs.append((100.0 * overlap / step, step))
    return pairs


def isolation_deck(corner):
    body = "\n".join([
        "VSUP vsup 0 {vreg}".format(vreg=VREG),
        "RSUP vsup vreg 0.5",
        "RTP vreg tp {r}".format(r=COIL_OHM_A_SIDE),
        "RTN vreg tn {r}".format(r=COIL_OHM_A_SIDE),
        "XBUF vreg 0 tp tn sp sn vcobuf",
        "CSP sp 0 90f",
        "CSN sn 0 90f",
        "VINP ip 0 dc 0 ac 0.5",
        "VINN in 0 dc 0 ac -0.5",
        "CINP ip sp 1n",
        "CINN in sn 1n",
        ".options rshunt=1e15",
        ".ac lin 1 6.4e9 6.4e9",
    ])
    control = "\n".join([
        "run",
        "let ratio = mag(v(tp) - v(tn)) / mag(v(sp) - v(sn))",
        "let buf_isolation_db = -20 * log10(ratio)",
        "print buf_isolation_db",
    ])
    return sim.deck_text(corner, "vcobuf reverse isolation at 6.4 GHz", body, control=control)


def bench():
    corner = sim.Corner()
    ends = measure_runs(corner, [(band, vi, VP_QUIESCENT) for band in range(BANDS) for vi in (VI_LOW, VI_HIGH)],
                        "band")
    ranges = band_ranges(ends)
    pairs = overlaps(ranges)
    steps = [step for _, step in pairs]
    spans = []
    for band in range(BANDS):
        near = [steps[k] for k in (band - 1, band) if 0 <= k < len(steps)]
        spans.append((ranges[band][1] - ranges[band][0]) / max(near))
    for band in range(BANDS):
        print("band %d: %.4f to %.4f GHz" % (band, ranges[band][0] / 1e9, ranges[band][1] / 1e9), file=sys.stderr)

    holding = [b for b in range(BANDS) if ranges[b][0] <= 6.4e9 <= ranges[b][1]]
    if not holding:
        raise sim.SimulationError("no band holds 6.4 GHz at %s" % corner.name)
    band = min(holding, key=lambda b: abs((ranges[b][0] + ranges[b][1]) / 2.0 - 6.4e9))
    gains = gains_at(corner, band, 6.4e9, "k")
    isolation = sim.run_deck(os.path.join(corner.folder, "isolation"), isolation_deck(corner))

    sim.report("fmin_ghz", min(r[0] for r in ranges.values()) / 1e9)
    sim.report("fmax_ghz", max(r[1] for r in ranges.values()) / 1e9)
    sim.report("overlap_min_pct", min(p for p, _ in pairs))
    sim.report("step_min_mhz", min(steps) / 1e6)
    sim.report("step_max_mhz", max(steps) / 1e6)
    sim.report("span_min_steps", min(spans))
    sim.report("band_6g4", band)
    sim.report("vi_6g4_v", gains["vi"])
    sim.report("ki_mhz_per_v", gains["ki_hz_per_v"] / 1e6)
    sim.report("kp_mhz_per_v", gains["kp_hz_per_v"] / 1e6)
    sim.report("tank_vpp_diff", gains["amplitude_v"])
    sim.report("itail_ma", gains["itail_ma"])
    sim.report("buf_out_dc_v", gains["out_dc_v"])
    sim.report("buf_out_vpp_diff", gains["out_vpp_diff"])
    sim.report("buf_isolation_db", sim.need(isolation, "buf_isolation_db", "in the isolation run"))


if __name__ == "__main__":
    sim.main(bench)
