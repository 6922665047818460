"""Helper tap: quadrature spacing and duty at the spine's differential crossings, helper on and off, 6.4 GHz in.

Transistors: div2q, both spinebufs, and the helper's first div2h on div2q's tap, loaded by the second div2h;
nominal devices, no mismatch. Drive: a differential sinusoid on CKP/CKN, DC 2.5 V, 0.8 V pp differential,
through 50 ohm a side; VREG from 2.5 V through 0.5 ohm, bias currents 50 uA from VDDH. Load: 150 fF on each
spine line; the second div2h's outputs carry 10 fF of cml2cmos input and wire. EN_H is 2.5 V in one run and
0 V in the other. Crossings are taken over 16 output cycles after 4 ns.

Figures:
  spacing_on_deg, spacing_off_deg   mean delay from each rising crossing of I to the next crossing of Q,
                                    in degrees of the I period, minus 90 (deg), helper on and off
  shift_deg                         spacing_on_deg - spacing_off_deg (deg)
  duty_i_pct, duty_q_pct            share of the period with the line pair positive, the run farther from
                                    50% of the two (%)
"""

import os

import measure
import sim

FIN = 6.4e9
SETTLE = 4e-9
CYCLES = 16
RUNS = {"on": 2.5, "off": 0.0}


def crossings(times, values):
    """Interpolated zero crossings of a differential signal: (rising times, falling times)."""
    return measure.crossings(times, values, 0.0, True), measure.crossings(times, values, 0.0, False)


def spacing_error(i_rising, q_all):
    """Mean of (next Q crossing - I rising crossing) / I period * 360, minus 90, in degrees."""
    if len(i_rising) < 3:
        raise sim.SimulationError("fewer than 3 rising crossings of I")
    period = (i_rising[-1] - i_rising[0]) / (len(i_rising) - 1)
    angles = []
    for t in i_rising[:-1]:
        later = [q for q in q_all if q > t]
        if not later:
            raise sim.SimulationError("no Q crossing after I at %.4g s" % t)
        angles.append((later[0] - t) / period * 360.0)
    return sum(angles) / len(angles) - 90.0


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

    spacing, duties = {}, {"i": [], "q": []}
    for name, (folder, _) in zip(RUNS, jobs):
        times, line_i, line_q = sim.read_columns(os.path.join(folder, "spine.txt"), 2)
        i_rising, i_falling = crossings(times, line_i)
        q_rising, q_falling = crossings(times, line_q)
        spacing[name] = spacing_error(i_rising, sorted(q_rising + q_falling))
        duties["i"].append(measure.duty(i_rising, i_falling))
        duties["q"].append(measure.duty(q_rising, q_falling))

    sim.report("spacing_on_deg", spacing["on"])
    sim.report("spacing_off_deg", spacing["off"])
    sim.report("shift_deg", spacing["on"] - spacing["off"])
    for phase in ("i", "q"):
        sim.report("duty_%s_pct" % phase, max(duties[phase], key=lambda value: abs(value - 50.0)))


if __name__ == "__main__":
    sim.main(run)
