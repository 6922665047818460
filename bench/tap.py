"""Helper tap: quadrature spacing and duty at the spine's differential crossings, helper on and off, 6.4 GHz in.

Transistors: div2q, both spinebufs, and the helper's first div2h on div2q's tap, loaded by the second div2h;
nominal devices, no mismatch. Drive: a differential sinusoid on CKP/CKN, DC 2.5 V, 0.8 V pp differential,
through 50 ohm a side; VREG from 2.5 V through 0.5 ohm, bias currents 50 uA from VDDH. Load: 150 fF on each
spine line; the second div2h's outputs carry 10 fF of cml2cmos input and wire. EN_H is 2.5 V in one run and
0 V in the other. Crossings are taken over 16 output cycles after 4 ns.

Figures:
  spacing_on_deg, spacing_off_deg   of the four mean intervals I rising to Q rising, Q rising to I falling, I falling
                                    to Q falling and Q falling to I rising, in degrees of the I period, the one
                                    farthest from 90, as its error from 90 with its sign: positive where the Q
                                    crossing comes late, so interval less 90 from I to Q and 90 less interval from
                                    Q to I (deg), helper on and off
  shift_deg                         of the four intervals' errors, the largest change from helper off to helper on,
                                    with its sign (deg)
  duty_i_pct, duty_q_pct            share of the period with the line pair positive, the run farther from
                                    50% of the two (%)
"""

import os
import sys

import measure
import sim

FIN = 6.4e9
SETTLE = 4e-9
CYCLES = 16
RUNS = {"on": 2.5, "off": 0.0}


def crossings(times, values):
    """Interpolated zero crossings of a differential signal: (rising times, falling times)."""
    return measure.crossings(times, values, 0.0, True), measure.crossings(times, values, 0.0, False)


def interval_errors(i_rising, i_falling, q_rising, q_falling):
    """Errors of the four mean crossing intervals from 90 degrees, I rising to Q rising and on round the cycle.

    Each is positive where the Q crossing comes late: interval less 90 from I to Q, 90 less interval from Q to I, so a
    pure delay of Q gives four equal errors. A crossing with no later crossing of the next kind is left out; each kind
    needs two intervals."""
    if len(i_rising) < 3:
        raise sim.SimulationError("fewer than 3 rising crossings of I")
    period = (i_rising[-1] - i_rising[0]) / (len(i_rising) - 1)
    order = ((i_rising, q_rising, 1, "I rising to Q rising"), (q_rising, i_falling, -1, "Q rising to I falling"),
             (i_falling, q_falling, 1, "I falling to Q falling"), (q_falling, i_rising, -1, "Q falling to I rising"))
    errors = []
    for starts, ends, sign, name in order:
        delays = []
        for t in starts:
            later = [end for end in ends if end > t]
            if later:
                delays.append(later[0] - t)
        if len(delays) < 2:
            raise sim.SimulationError("%d intervals %s" % (len(delays), name))
        errors.append(sign * (sum(delays) / len(delays) / period * 360.0 - 90.0))
    return errors


def deck(corner, enable, folder):
    stop = SETTLE + (CYCLES + 1) * 2 / FIN
    body = f"""
VS vs 0 2.5
RS vs vreg 0.5
VH vddh 0 {{vddh}}
IBD vddh ibd 50u
IBI vddh ibi 50u
IBQ vddh ibq 50u
VCP sp 0 sin(2.5 0.2 {FIN})
VCN sn 0 sin(2.5 -0.2 {FIN})
RCP sp ckp 50
RCN sn ckn 50
VEH enh 0 {enable}

X0 vreg 0 ckp ckn ip in qp qn tp tn ibd div2q
XI vreg 0 ip in cip cin ibi spinebuf
XQ vreg 0 qp qn cqp cqn ibq spinebuf
CIP cip 0 150f
CIN cin 0 150f
CQP cqp 0 150f
CQN cqn 0 150f
XH1 vreg 0 tp tn h1p h1n enh div2h
XH2 vreg 0 h1p h1n h2p h2n enh div2h
CHP h2p 0 10f
CHN h2n 0 10f
"""
    control = f"""
option method=trap
tran {0.1 / FIN:.4g} {stop:.6g} {SETTLE:.6g} {1 / (100 * FIN):.4g}
wrdata {os.path.join(folder, 'spine.txt')} v(cip)-v(cin) v(cqp)-v(cqn)
"""
    return sim.deck_text(corner, "helper tap, EN_H at %g V" % enable, body, control=control)


def run():
    corner = sim.Corner()
    jobs = []
    for name, enable in RUNS.items():
        folder = os.path.join(corner.folder, "tap_" + name)
        jobs.append((folder, deck(corner, enable, folder)))
    sim.run_decks(jobs)

    intervals, duties = {}, {"i": [], "q": []}
    for name, (folder, _) in zip(RUNS, jobs):
        times, line_i, line_q = sim.read_columns(os.path.join(folder, "spine.txt"), 2)
        i_rising, i_falling = crossings(times, line_i)
        q_rising, q_falling = crossings(times, line_q)
        intervals[name] = interval_errors(i_rising, i_falling, q_rising, q_falling)
        print("helper %s: interval errors (deg) %s" % (name, " ".join("%.3f" % e for e in intervals[name])),
              file=sys.stderr)
        duties["i"].append(measure.duty(i_rising, i_falling))
        duties["q"].append(measure.duty(q_rising, q_falling))

    sim.report("spacing_on_deg", measure.farthest(intervals["on"]))
    sim.report("spacing_off_deg", measure.farthest(intervals["off"]))
    sim.report("shift_deg", measure.farthest([on - off for on, off in zip(intervals["on"], intervals["off"])]))
    for phase in ("i", "q"):
        sim.report("duty_%s_pct" % phase, measure.farthest(duties[phase], 50.0))


if __name__ == "__main__":
    sim.main(run)
