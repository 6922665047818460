"""Divider chain: counts of the divide-by-32 and divide-by-64 outputs against the input cycles, at 7.2 and 5.8 GHz.

Transistors: div2q, two div2h, cml2cmos, tspcdiv4 (two tspc2) and the CNT_CLK tspc2, with both spinebufs on
div2q's I and Q outputs, and bgr, whose VBG/R outputs feed the CML tails as in the top; no stand-ins. Drive: a
differential sinusoid on CKP/CKN, DC at VREG, 0.8 V pp differential, through 50 ohm a side; VREG through 0.5 ohm
from the edge of its 2 % band that the div2q limits take for the corner (2.5 V at typ, 2.45 V at ss, 2.55 V at ff),
VDD at the corner, bgr from the corner's 3.3 V input with EN on VDD and its PTAT outputs into 18 kohm. Load: each
block drives the next; the spine lines carry 150 fF each, tspcdiv4's OUT 10 fF of pfd input besides the CNT_CLK
stage, CNT_CLK 10 fF of logic input. RST is held for the first 2 ns.

The window is 384 input cycles, starting half an output period before the first output edge after 5 ns, so a
working chain gives exactly 12 rising edges of tspcdiv4's OUT and 6 of CNT_CLK in it. A count alone passes a chain
that divides by 31 or 33 (12.4 and 11.6 edges in the window), so the intervals between those edges are checked too.
The run stops 4 input cycles after the latest the CNT_CLK window can close (32 cycles after the 384 past 5 ns).
The first edge of each output after RST comes up to 2.1 input periods early (ss, 5.8 GHz), and the last of them
at 3.7 ns (CNT_CLK, ss, 7.2 GHz), so the window stays clear of them by opening after 5 ns.
The step is at most a 20th of the input period: the CML stages are clocked by a sinusoid and every edge of the
chain is a transistor's, so the step limit, not the truncation error, sets the number of points. Against a 50th
(at typ, 7.2 GHz, the first 100 cycles after 5 ns) the output edges moved by at most 0.7 ps with a 25th and 1.7 ps
(0.012 input periods) with an 18th; a 12.5th stopped on a time step (failure note 54).

Figures:
  count_err_72, count_err_58   larger absolute count error of the two outputs over the window (edges)
  ratio_err_72, ratio_err_58   larger of the two outputs' ratio errors over the window: |mean interval - ratio
                               input periods| and the largest |interval - mean interval|, in input periods (cycles)
  idiv2q_ma                    div2q current from VREG, 7.2 GHz run (mA)
  idiv2h_ma, idiv2h2_ma        first (3.6 GHz in) and second div2h currents from VREG, 7.2 GHz run (mA)
  ispinebuf_ma                 I spinebuf current from VREG, 7.2 GHz run (mA)
  icml2cmos_ma                 cml2cmos current from VDD, 7.2 GHz run (mA)
  duty_cml2cmos_pct            mean duty of cml2cmos OUT at VDD/2 over the window, 7.2 GHz run (0.9 GHz, %)
"""

import math
import os

import cmlbias
import measure
import sim

WINDOW_CYCLES = 384
SETTLE = 5e-9
# Latest close of the CNT_CLK window past SETTLE, and the run on after it, in input cycles
LAST_CLOSE_CYCLES = WINDOW_CYCLES + 32
RUN_ON_CYCLES = 4
STEPS_A_CYCLE = 20
RUNS = {"72": 7.2e9, "58": 5.8e9}


def rising_edges(times, values, low, high):
    """Times where the signal crosses (low + high) / 2 on its way from under low to over high."""
    middle = 0.5 * (low + high)
    edges, high_state, crossing = [], values[0] > high, times[0]
    for k in range(1, len(times)):
        if values[k - 1] < middle <= values[k]:
            step = values[k] - values[k - 1]
            crossing = times[k - 1] + (middle - values[k - 1]) / step * (times[k] - times[k - 1])
        if not high_state and values[k] > high:
            edges.append(crossing)
            high_state = True
        elif high_state and values[k] < low:
            high_state = False
    return edges


def duty(times, values, low, high):
    """Mean share of each period, rising edge to rising edge, spent above (low + high) / 2 (%)."""
    rising = rising_edges(times, values, low, high)
    falling = rising_edges(times, [-v for v in values], -high, -low)
    return measure.duty(rising, falling)


def window_edges(edges, period, window, start):
    """Edges in the window, which opens half a period before the first edge after start."""
    if not all(math.isfinite(t) for t in edges):
        raise sim.SimulationError("an output edge time is not finite")
    later = [t for t in edges if t >= start]
    if not later:
        raise sim.SimulationError("no output edge after %.3g s" % start)
    opening = later[0] - 0.5 * period
    return [t for t in edges if opening <= t < opening + window]


def count_error(edges, period, window, start):
    """|edges in the window - window / period|."""
    return abs(len(window_edges(edges, period, window, start)) - round(window / period))


def ratio_error(edges, input_period, ratio, window, start):
    """Larger of |mean interval / input period - ratio| and max |interval - mean interval| / input period (cycles)."""
    inside = window_edges(edges, ratio * input_period, window, start)
    intervals = [b - a for a, b in zip(inside, inside[1:])]
    if len(intervals) < 2:
        raise sim.SimulationError("%d output intervals in the window, need two" % len(intervals))
    mean = sum(intervals) / len(intervals)
    spread = max(abs(interval - mean) for interval in intervals)
    error = max(abs(mean / input_period - ratio), spread / input_period)
    if not math.isfinite(error):
        raise sim.SimulationError("ratio error is not finite")
    return error


def deck(corner, fin, folder):
    stop = SETTLE + (LAST_CLOSE_CYCLES + RUN_ON_CYCLES) / fin
    vreg = cmlbias.vreg(corner)
    body = f"""
.param fin={fin}
VS vs 0 {vreg}
RS vs vreg 0.5
VD vdd 0 {{vdd}}
VH vddh 0 {{vddh}}
{cmlbias.bandgap("ibd", "ibi", "ibq", "ibh1", "ibh2")}
VCP sp 0 sin({vreg} 0.2 {{fin}})
VCN sn 0 sin({vreg} -0.2 {{fin}})
RCP sp ckp 50
RCN sn ckn 50
VEH enh 0 {vreg}
VEN en 0 {{vdd}}
VRST rst 0 pwl(0 {{vdd}} 2n {{vdd}} 2.05n 0)

* AMMETERS ON THE SUPPLIES
VMQ vreg vq 0
VMH1 vreg vh1 0
VMH2 vreg vh2 0
VMI vreg vi 0
VMC vdd vc 0

X0 vq 0 ckp ckn ip in qp qn tp tn ibd div2q
XI vi 0 ip in cip cin ibi spinebuf
XQ vreg 0 qp qn cqp cqn ibq spinebuf
CIP cip 0 150f
CIN cin 0 150f
CQP cqp 0 150f
CQN cqn 0 150f
XH1 vh1 0 tp tn h1p h1n enh ibh1 div2h
XH2 vh2 0 h1p h1n h2p h2n enh ibh2 div2h
XC vreg vc 0 h2p h2n en cko cml2cmos
XD vdd 0 cko rst div32 q0 q1 tspcdiv4
XN vdd 0 div32 rst cnt tspc2
CPFD div32 0 10f
CCNT cnt 0 10f
"""
    control = f"""
option method=trap
tran {0.2 / fin:.4g} {stop:.6g} 0 {1 / (STEPS_A_CYCLE * fin):.4g}
wrdata {os.path.join(folder, 'edges.txt')} v(div32) v(cnt) v(cko)
meas tran iq avg i(VMQ) from={SETTLE:.6g} to={stop:.6g}
meas tran ih1 avg i(VMH1) from={SETTLE:.6g} to={stop:.6g}
meas tran ih2 avg i(VMH2) from={SETTLE:.6g} to={stop:.6g}
meas tran ii avg i(VMI) from={SETTLE:.6g} to={stop:.6g}
meas tran ic avg i(VMC) from={SETTLE:.6g} to={stop:.6g}
let idiv2q_ma = iq * 1000
let idiv2h_ma = ih1 * 1000
let idiv2h2_ma = ih2 * 1000
let ispinebuf_ma = ii * 1000
let icml2cmos_ma = ic * 1000
print idiv2q_ma idiv2h_ma idiv2h2_ma ispinebuf_ma icml2cmos_ma
"""
    return sim.deck_text(corner, "divider chain at %.2f GHz" % (fin / 1e9), body,
                         includes=["analog/tspcdiv4.spice"], control=control)


def run():
    corner = sim.Corner()
    jobs = []
    for name, fin in RUNS.items():
        folder = os.path.join(corner.folder, "divchain_" + name)
        jobs.append((folder, deck(corner, fin, folder)))
    results = sim.run_decks(jobs)

    for (name, fin), (folder, _), result in zip(RUNS.items(), jobs, results):
        times, div32, cnt, cko = sim.read_columns(os.path.join(folder, "edges.txt"), 3)
        window = WINDOW_CYCLES / fin
        errors, ratio_errors = [], []
        for values, ratio in ((div32, 32), (cnt, 64)):
            edges = rising_edges(times, values, 0.3 * corner.vdd, 0.7 * corner.vdd)
            errors.append(count_error(edges, ratio / fin, window, SETTLE))
            ratio_errors.append(ratio_error(edges, 1 / fin, ratio, window, SETTLE))
        sim.report("count_err_" + name, max(errors))
        sim.report("ratio_err_" + name, max(ratio_errors))
        if name == "72":
            for figure in ("idiv2q_ma", "idiv2h_ma", "idiv2h2_ma", "ispinebuf_ma", "icml2cmos_ma"):
                sim.report(figure, sim.need(result, figure, "in " + folder))
            inside = [k for k, t in enumerate(times) if t >= SETTLE]
            sim.report("duty_cml2cmos_pct", duty([times[k] for k in inside], [cko[k] for k in inside],
                                                 0.3 * corner.vdd, 0.7 * corner.vdd))


if __name__ == "__main__":
    sim.main(run)
