"""vco bench: tuning range, band overlap, tuning gains, swing, tail current, pair Vbc and start-up of the oscillator.

Transistors: vco with its coil_pi, and the stages the top hangs on the tank, each with what the tank sees through
it. vcobuf drives sspd and, in lockdet's place, a second sspd (8 fF of wire a side on SP/SN): lockdet's front end is
a copy of sspd's banks with its comparator gates, about 5 fF, on each held node, and nothing else of lockdet reaches
SP/SN. Each sampler's four held outputs carry 5 fF of gate, sspd's 2 fF of wire besides. The sampling clocks are
held with bank A tracking and bank B holding, as in every window of a clocked run, so refbuf and REF are left out.
div2q drives both spinebufs (6 fF of wire on IP/IN/QP/QN, 150 fF on each spine line) and, from its tap (5 fF of wire
a side), the first div2h. EN_H is low, as in lock, so the div2h is off; the second div2h behind it is left out and
the first one's outputs carry 3 fF of wire. Trimmed so, a deck costs a third of one with lockdet, refbuf and the
second div2h in it, and band 3 at typ reads within 0.04 MHz of such a deck, its tail current and amplitude within
0.1 % (failure note 51).
bgr runs from the corner's 3.3 V input with EN on VDD and feeds the vco's tail (IB0), div2q (IB1), both spinebufs
(IB2, IB3) and the div2h (IB6) as in the top, its other outputs into 18 kohm, so that the tail carries bgr's PTAT
current and each bias node its mirror output's capacitance. Bench sources stand for the rest: VREG is a 2.5 V source
through 0.5 ohm (one for the vco, one for its VREG-level loads, so that the vco's own current can be read), VDD is
the corner's supply, VI and VP are PWL sources stepped with 100 ps edges (the lpf holds them on its caps), and the
bank bits are VREG-level DC levels.
The oscillator decks carry the loop deck's options (3 ps steps, rshunt = 1e12 ohm, abstol 1e-10, vntol 1e-5), so
that the VI found here gives the same frequency in the loop: the trapezoidal step itself pulls a simulated tank by
(omega h)^2/12. Without rshunt the first operating-point attempt reports a singular matrix at the vco's bias taps.
They add a solver and gmin for the operating point alone (see OPERATING POINT in bench/top.py).

Decks: each is one transient on one band. A 5 mA, 50 ps current kick across the tank starts it at about half its
swing, and the first 1 ns window opens 2 ns later; a bottom end of a band then reads some 0.13 MHz under its settled
value, where a 200 uA kick left it 0.35 MHz under (failure note 52). In a staircase deck each further point is
stepped in (100 ps edges) at the end of a window and measured over the next window, 1 ns after the step. A step is
not settled after 1 ns: the varactor gates' 20 kohm bias networks bring in the last 5 % of a VI step's frequency
change over some 10 ns (band 3 at typ, 1.0 to 1.32 V: 2.4 MHz short 1 ns after the step, 1.25 MHz short 11 ns
after). Staircases therefore serve only where that does no harm: the top of a band, where those segments have
finished their C-V step (0.11 MHz short at 1.87 V, band 3, typ), the coarse sweep, whose crossing only places the
fine points, and the check point after a 0.1 V step of VP (0.05 MHz). K_I and K_P come from decks that each start
from their own operating point.
In each window the frequency comes from the rising zero crossings of v(TP) - v(TN), each placed on a cubic through
the samples around it, over an even number of periods (failure note 53); the deck fails if that swing is under 0.4 V
pp or its last third is more than 2 % below its first (a dead or dying tank).
  band    every band (0..7, a set bit lowers the frequency), a staircase from VI = 0.63 to 1.87 V, VP = 1.25 V
  sweep   on the band that holds 6.4 GHz, a staircase at VI = 1.04 and 1.46 V; with the band deck's two ends,
          four points, interpolated for the crossing
  ki      two decks at that crossing +-0.05 V: K_I, and the crossing again by interpolation between them (or
          extension, if it lies outside)
  kp      at the refined crossing, one deck at VP = 1.15 V that steps to 1.25 V, where the figures are taken, and
          one at VP = 1.35 V: K_P from the two decks' starting points
One AC run of vcobuf gives its reverse isolation.
The pair decks run the band decks' circuit with the ldo on their bgr in place of the 2.5 V source, as the loop
bench's preset deck does (top.regulated_deck):
  pair    one window after the kick at the 6.4 GHz crossing of that band (the loop's preset deck), and one on the
          band end of largest swing in the band decks, where Vbc peaks; Vbc of each device from its terminals
  start   at the crossing from the loop bench's start: no kick, TP - TN held through the operating point at
          top.tank_start() of the first pair deck's swing, about the tank's common mode at that operating point,
          for 3 ns
  small   on the band end of least swing, where the pair's gain has the least to spare, from the same initial
          condition sized for a 2 mV pp ring, for 4 ns
VI's window is vimon's: LO at VREG - 1.9 V and HI at VREG - 0.6 V, each within +-30 mV, so every band end is taken
at the worst-case thresholds, 30 mV inside each.

Figures:
  fmin_ghz         GHz    lowest frequency of all runs (top band, VI = 0.63 V)
  fmax_ghz         GHz    highest frequency of all runs (band 0, VI = 1.87 V)
  overlap_min_pct  %      least overlap of adjacent bands over the 7 pairs, as a share of the band step; the step is
                          the difference of the two bands' range centres; a gap prints negative
  step_min_mhz, step_max_mhz   MHz   least and largest band step
  span_min_steps   1      least band span (VI 0.63 to 1.87 V) divided by the larger of its two adjacent steps
  band_6g4         1      band that holds 6.4 GHz nearest its range centre
  vi_6g4_v         V      VI that gives 6.4 GHz on that band
  ki_mhz_per_v     MHz/V  df/dVI there
  kp_mhz_per_v     MHz/V  df/dVP there, VP = 1.25 V
  tank_vpp_diff    V      peak-to-peak of v(TP) - v(TN) there
  itail_ma         mA     vco's own supply current there (the pair's tail and the base bias divider)
  buf_out_dc_v     V      vcobuf output DC level there
  buf_out_vpp_diff V      peak-to-peak of v(SP) - v(SN) there
  buf_isolation_db dB     vcobuf reverse isolation at 6.4 GHz: differential tank voltage over a differential
                          signal forced on SP/SN, the tank nodes terminated by the bare coil's 161 ohm a side; the
                          forced source sets SP/SN, so only their wire is loaded
  pair_vbc_max_v   V      largest Vbc of either pair device over the window of both pair decks
  pair_vbc_lock_v  V      the same at the crossing alone
  bgr_tank_vpp_diff V     peak-to-peak of v(TP) - v(TN) at the crossing on bgr and ldo (the loop's preset swing)
  bgr_itail_ma     mA     vco's own supply current there
  bgr_vpp_max_diff V      the swing on the band end of largest swing
  start_first_vpp_diff, start_last_vpp_diff   V   swing over the start deck's first and last ns
  start_settle_ns  ns     end of the start deck's last cycle more than 5 % from the last ns's swing (0 if none)
  small_growth_per_ns 1/ns  small deck's envelope growth rate while the tank is under 20 mV pp, where the pair is
                          linear (the small-signal start-up margin); the bench fails if it is not positive
  small_settle_ns, small_last_vpp_diff   ns, V   the small deck's time to within 5 % and its last ns's swing

The oscillator decks and their runs are written in bench/top.py, which the loop, model, lockdet, pump, fllacq and
settle benches use too: vi_for_frequency(corner, band, target_hz=6.4e9) measures one band at the current corner with
these loads (the sweep on four points, then ki and kp), measure_runs(corner, points, tag) measures (band, VI, VP)
points, each from its own operating point unless stepped, and tank_loads(corner) gives the SPICE lines of the tank's
loads and their sources, on nodes tp and tn and the enable node enh.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import sim  # noqa: E402
import top  # noqa: E402

COIL_OHM_A_SIDE = 161.0

# SCHEDULE
BAND_SETTLE_NS = 2.0

# PAIR AND START-UP
START_NS = 3.0
SMALL_START_NS = 4.0
SMALL_VPP = 0.002
SETTLED_SHARE = 0.05
# Under 20 mV pp across the tank the bases' differential drive stays under half of kT/q at -40 C, so the pair is
# linear there and the swing grows at its small-signal rate.
SMALL_SIGNAL_VPP = 0.02
LEAST_GROWTH_POINTS = 20


# PAIR AND START-UP
# These decks run the band decks' circuit on the ldo, as the loop bench's preset deck does, so that the swing and with
# it the pair's Vbc are those of the top's VREG as well as of bgr's PTAT tail current (62 uA from IB0 at ss).
def pair_vbc(times, first, second, start, stop):
    """Largest Vbc of either device between start and stop, and which device (1 or 2) reaches it."""
    if not len(times) == len(first) == len(second):
        raise sim.SimulationError("pair_vbc: %d times for %d and %d values" % (len(times), len(first), len(second)))
    worst = []
    for values in (first, second):
        inside = top.window_values(times, values, start, stop)
        if len(inside) < 6:
            raise sim.SimulationError("pair_vbc: %d points between %.4g and %.4g s" % (len(inside), start, stop))
        if not all(math.isfinite(v) for v in inside):
            raise sim.SimulationError("pair_vbc: a value is not finite")
        worst.append(max(inside))
    device = 1 if worst[0] >= worst[1] else 2
    return worst[device - 1], device


def cycle_swings(times, values):
    """(start, stop, peak-to-peak) of each cycle between neighbouring rising zero crossings."""
    zeros = measure.rising_zeros(times, values)
    if len(zeros) < 3:
        raise sim.SimulationError("%d rising zero crossings: no cycles to measure" % len(zeros))
    cycles = []
    for start, stop in zip(zeros[:-1], zeros[1:]):
        inside = top.window_values(times, values, start, stop)
        if len(inside) < 2:
            raise sim.SimulationError("cycle from %.4g s holds %d points" % (start, len(inside)))
        cycles.append((start, stop, max(inside) - min(inside)))
    return cycles


def settle_time(cycles, steady, share):
    """End of the last cycle whose swing is more than share from steady, or 0 when none is; fails when the last
    cycle is still outside."""
    if steady <= 0.0:
        raise sim.SimulationError("steady swing %g V: nothing to settle to" % steady)
    outside = [stop for _, stop, swing in cycles if abs(swing - steady) > share * steady]
    if outside and outside[-1] == cycles[-1][1]:
        raise sim.SimulationError("swing %.4g V pp in the last cycle, not within %g of %.4g V pp"
                                  % (cycles[-1][2], share, steady))
    return outside[-1] if outside else 0.0


def growth_rate(times, values, ceiling_pp=SMALL_SIGNAL_VPP, least=LEAST_GROWTH_POINTS):
    """Growth rate (1/s) of the envelope of values from its first rising zero crossing until it first leaves
    +-ceiling_pp/2. The envelope is |v + j (v' - rate v) / omega|, which is exact for a sinusoid growing at rate, so
    rate is refitted (least squares on its log) until it settles; omega comes from the whole record's crossings."""
    zeros = measure.rising_zeros(times, values)
    if len(zeros) < 3:
        raise sim.SimulationError("%d rising zero crossings: no growth to measure" % len(zeros))
    omega = 2.0 * math.pi * (len(zeros) - 1) / (zeros[-1] - zeros[0])
    inside = []
    for k in range(1, len(times) - 1):
        if times[k] < zeros[0]:
            continue
        if abs(values[k]) >= ceiling_pp / 2.0:
            break
        inside.append(k)
    if len(inside) < least or times[inside[-1]] - times[inside[0]] < math.pi / omega:
        raise sim.SimulationError("%d points under %g V pp after the first crossing, %d over half a cycle needed"
                                  % (len(inside), ceiling_pp, least))
    slopes = [(values[k + 1] - values[k - 1]) / (times[k + 1] - times[k - 1]) for k in inside]
    mean_t = sum(times[k] for k in inside) / len(inside)
    spread = sum((times[k] - mean_t) ** 2 for k in inside)
    rate = 0.0
    for _ in range(20):
        logs = [math.log(math.hypot(values[k], (slope - rate * values[k]) / omega)) for k, slope in zip(inside, slopes)]
        mean_log = sum(logs) / len(logs)
        fitted = sum((times[k] - mean_t) * (y - mean_log) for k, y in zip(inside, logs)) / spread
        if abs(fitted - rate) <= 1e-6 * omega:
            return fitted
        rate = fitted
    raise sim.SimulationError("growth rate does not settle (last %.4g per ns)" % (rate * 1e-9))


def pair_deck(corner, band, vi, settings, tank=None, stop_ns=None):
    """The loop bench's preset deck (band deck on bgr and ldo) at one point, writing the pair's Vbc. With tank as
    (common mode, difference), the kick gives way to the loop bench's initial condition across the tank, and the
    run lasts stop_ns."""
    text = top.regulated_deck(corner, band, vi, settings)
    probe = "wrdata pair.txt v(tp) v(tn) v(xvco.basep)-v(tp) v(xvco.basen)-v(tn)"
    if "wrdata tank.txt" not in text:
        raise sim.SimulationError("preset deck: no tank.txt record")
    text = text.replace("wrdata tank.txt", probe + "\nwrdata tank.txt")
    if tank is None:
        return text
    common, difference = tank
    lines = text.splitlines()
    kicks = [line for line in lines if line.startswith("IKICK ")]
    runs = [k for k, line in enumerate(lines) if line.startswith(".tran ")]
    if len(kicks) != 1 or len(runs) != 1:
        raise sim.SimulationError("preset deck: %d kicks and %d .tran lines, expected one each"
                                  % (len(kicks), len(runs)))
    step = lines[runs[0]].split()[1]
    lines[runs[0]] = ".tran %s %gn 0 %s" % (step, stop_ns, step)
    lines.insert(runs[0], ".ic v(tp)=%.5f v(tn)=%.5f" % (common + difference / 2, common - difference / 2))
    return "\n".join(line for line in lines if not line.startswith("IKICK ")) + "\n"


def read_pair(folder):
    """Times, TP - TN and both devices' Vbc from a pair deck, and the tank's common mode at the operating point."""
    times, tp, tn, first, second = sim.read_columns(os.path.join(folder, "pair.txt"), 4)
    return times, [p - n for p, n in zip(tp, tn)], first, second, (tp[0] + tn[0]) / 2


def run_oscillators(jobs):
    workers = max(1, min(int(os.environ.get("TALLY_WORKERS", "1")), len(jobs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(top.run_oscillator, jobs))


def start_figures(folder, stop_ns):
    """Swing over the first and the last ns of a started tank, each cycle's swing, and when it came within
    SETTLED_SHARE of the last ns's swing."""
    times, tank, _, _, _ = read_pair(folder)
    if times[-1] < stop_ns * 1e-9 * 0.999:
        raise sim.SimulationError("%s stopped at %.4g s" % (folder, times[-1]))
    first = top.window_values(times, tank, 0.0, 1e-9)
    last = measure.steady_swing(times, tank, (stop_ns - 1.0) * 1e-9, stop_ns * 1e-9, top.LEAST_SWING_V,
                                top.MOST_FALL)
    cycles = cycle_swings(times, tank)
    return {"first": max(first) - min(first), "last": last, "cycles": cycles,
            "settle": settle_time(cycles, last, SETTLED_SHARE)}


def pair_and_start(corner, band, vi, ends):
    """On bgr and ldo: the pair's Vbc and the tank's swing at the lock point (band, vi) and on the band end of
    largest swing; the tank started at the lock point as the loop bench starts it; and the band end of least swing,
    where the pair's gain has the least to spare, started from a small disturbance."""
    # Sparse first, as the loop bench orders the solvers for its preset deck.
    order = tuple(sorted(top.settings_order(corner), key=lambda chosen: not chosen.startswith("sparse")))
    largest = max(ends, key=lambda m: m["vpp"])
    least = min(ends, key=lambda m: m["vpp"])
    start, stop = top.window_starts(1)[0] * 1e-9, (top.window_starts(1)[0] + top.WINDOW_NS) * 1e-9

    points = {"lock": (band, vi), "largest": (largest["band"], largest["vi"])}
    folders = {name: os.path.join(corner.folder, "pair_" + name) for name in points}
    run_oscillators([(folders[name], pair_deck(corner, b, v, order[0]), order) for name, (b, v) in points.items()])
    found = {}
    for name, (b, v) in points.items():
        found[name] = top.read_deck(folders[name], corner, b, [(v, top.VP_QUIESCENT)])[0]
        times, _, first, second, common = read_pair(folders[name])
        found[name]["vbc"], device = pair_vbc(times, first, second, start, stop)
        found[name]["common"] = common
        print("pair on bgr and ldo, band %d at VI %.4f V: %.4f V pp, %.3f mA, Vbc %.4f V (device %d)"
              % (b, v, found[name]["vpp"], found[name]["itail_ma"], found[name]["vbc"], device), file=sys.stderr)

    common = found["lock"]["common"]
    starts = {"start": (band, vi, top.tank_start(found["lock"]["vpp"]), START_NS),
              "small": (least["band"], least["vi"], top.tank_start(SMALL_VPP), SMALL_START_NS)}
    folders.update({name: os.path.join(corner.folder, "pair_" + name) for name in starts})
    run_oscillators([(folders[name], pair_deck(corner, b, v, order[0], (common, difference), length), order)
                     for name, (b, v, difference, length) in starts.items()])
    started = {}
    for name, (b, v, difference, length) in starts.items():
        started[name] = start_figures(folders[name], length)
        print("%s on band %d at VI %.4f V, TP - TN %.3f mV at t = 0: %.4f V pp over the first ns, %.4f over the "
              "last, within %g of it from %.3f ns" % (name, b, v, difference * 1e3, started[name]["first"],
                                                       started[name]["last"], SETTLED_SHARE,
                                                       started[name]["settle"] * 1e9), file=sys.stderr)
    times, tank, _, _, _ = read_pair(folders["small"])
    growth = growth_rate(times, tank)
    if growth <= 0.0:
        raise sim.SimulationError("the tank started from a small disturbance does not grow (%.4g per ns)"
                                  % (growth * 1e-9))
    return found, started, growth


def overlaps(ranges):
    """For each adjacent pair: (overlap of the two ranges / step between their centres) in %, and the step."""
    pairs = []
    for band in range(top.BANDS - 1):
        a_low, a_high = ranges[band]
        b_low, b_high = ranges[band + 1]
        step = abs((a_low + a_high) / 2.0 - (b_low + b_high) / 2.0)
        if step <= 0.0:
            raise sim.SimulationError("bands %d and %d have the same centre" % (band, band + 1))
        overlap = min(a_high, b_high) - max(a_low, b_low)
        pairs.append((100.0 * overlap / step, step))
    return pairs


def spans_in_steps(ranges, steps):
    """Each band's span divided by the larger of its adjacent steps."""
    spans = []
    for band in range(top.BANDS):
        near = [steps[k] for k in (band - 1, band) if 0 <= k < len(steps)]
        spans.append((ranges[band][1] - ranges[band][0]) / max(near))
    return spans


def isolation_deck(corner):
    body = "\n".join([
        "VSUP vsup 0 {vreg}".format(vreg=top.VREG),
        "RSUP vsup vreg 0.5",
        "RTP vreg tp {r}".format(r=COIL_OHM_A_SIDE),
        "RTN vreg tn {r}".format(r=COIL_OHM_A_SIDE),
        "XBUF vreg 0 tp tn sp sn vcobuf",
        "C_WSP sp 0 8f",
        "C_WSN sn 0 8f",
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
    ends = top.measure_runs(corner, [(band, vi, top.VP_QUIESCENT) for band in range(top.BANDS)
                                     for vi in (top.WINDOW_LOW, top.WINDOW_HIGH)],
                            "band", stepped=True, settle=BAND_SETTLE_NS)
    ranges = top.band_ranges(ends)
    pairs = overlaps(ranges)
    steps = [step for _, step in pairs]
    spans = spans_in_steps(ranges, steps)
    for band in range(top.BANDS):
        print("band %d: %.4f to %.4f GHz, %.2f steps" % (band, ranges[band][0] / 1e9, ranges[band][1] / 1e9,
                                                          spans[band]), file=sys.stderr)

    holding = [b for b in range(top.BANDS) if ranges[b][0] <= 6.4e9 <= ranges[b][1]]
    if not holding:
        raise sim.SimulationError("no band holds 6.4 GHz at %s" % corner.name)
    band = min(holding, key=lambda b: abs((ranges[b][0] + ranges[b][1]) / 2.0 - 6.4e9))
    gains = top.gains_at(corner, band, 6.4e9, "k", ends=[m for m in ends if m["band"] == band])
    isolation = sim.run_deck(os.path.join(corner.folder, "isolation"), isolation_deck(corner))
    pair, started, growth = pair_and_start(corner, band, gains["vi"], ends)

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
    sim.report("pair_vbc_max_v", max(pair["lock"]["vbc"], pair["largest"]["vbc"]))
    sim.report("pair_vbc_lock_v", pair["lock"]["vbc"])
    sim.report("bgr_tank_vpp_diff", pair["lock"]["vpp"])
    sim.report("bgr_itail_ma", pair["lock"]["itail_ma"])
    sim.report("bgr_vpp_max_diff", pair["largest"]["vpp"])
    sim.report("start_first_vpp_diff", started["start"]["first"])
    sim.report("start_last_vpp_diff", started["start"]["last"])
    sim.report("start_settle_ns", started["start"]["settle"] * 1e9)
    sim.report("small_growth_per_ns", growth * 1e-9)
    sim.report("small_settle_ns", started["small"]["settle"] * 1e9)
    sim.report("small_last_vpp_diff", started["small"]["last"])

if __name__ == "__main__":
    sim.main(bench)
