"""Helper tap: quadrature spacing and duty at the spine's differential crossings, helper on and off, 6.4 GHz in; the
CML swing and headroom with the tails fed as the top feeds them.

Transistors: bgr, div2q, both spinebufs, and the helper's first div2h on div2q's tap, loaded by the second div2h;
nominal devices, no mismatch. bgr runs from the corner's 3.3 V input with EN on VDD, and its VBG/R outputs feed
div2q, both spinebufs and both div2h, as in the top; its PTAT outputs go into 18 kohm. VREG is the edge of its 2 %
band that the div2q limits take for the corner (2.5 V at typ, 2.45 V at ss, 2.55 V at ff) through 0.5 ohm. Drive:
a differential sinusoid on CKP/CKN, DC at VREG, 0.8 V pp differential, through 50 ohm a side. Load: 150 fF on each
spine line; the second div2h's outputs carry 10 fF of cml2cmos input and wire. EN_H is at VREG in one run and 0 V in
the other. Crossings, swings and junction voltages are taken over 16 output cycles after 4 ns.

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
  spine_swing_mv                    single-ended swing of a spine line, the mean over the 16 cycles of each cycle's
                                    peak-to-peak; of the four lines in both runs, the one farthest from 300 mV (mV)
  div2q_swing_mv                    the same mean peak-to-peak on div2q's I and Q outputs, the largest of the four
                                    lines in both runs (mV)
  vbc_max_v                         largest base-collector voltage over the 16 cycles of every npn13G2 of div2q and
                                    both spinebufs, both runs; the device is named on stderr (V)
  itail_div2q_ma, itail_spine_ma    div2q's master tail and the I spinebuf's driver tail, helper on (mA)
  itail_div2h_ma                    the first div2h's master tail, helper on (mA)
  ivreg_off_ma                      VREG current of div2q, both spinebufs and both div2h with the helper off (mA)
  ivddh_off_ma                      bgr's current from the 3.3 V input with the helper off (mA)
"""

import os
import sys

import cmlbias
import measure
import sim

FIN = 6.4e9
SETTLE = 4e-9
CYCLES = 16
RUNS = ("on", "off")
SPINE_TARGET_MV = 300.0
# Ports of the blocks whose npn13G2 junctions are measured, as the deck places them
JUNCTION_BLOCKS = (("div2q", "x0", "vreg 0 ckp ckn ip in qp qn tp tn ibd"),
                   ("spinebuf", "xi", "vreg 0 ip in cip cin ibi"),
                   ("spinebuf", "xq", "vreg 0 qp qn cqp cqn ibq"))
TAILS = (("itail_div2q_ma", "x0.xmt1"), ("itail_spine_ma", "xi.xmt2"), ("itail_div2h_ma", "xh1.xmt1"))
LINES = ("cip", "cin", "cqp", "cqn", "ip", "in", "qp", "qn")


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


def junctions(corner):
    """Every npn13G2 of div2q and both spinebufs in the deck, with its base and collector nodes."""
    with open(corner.netlist) as handle:
        netlist = handle.read()
    found = []
    for block, instance, outer in JUNCTION_BLOCKS:
        found += cmlbias.npn_junctions(netlist, block, instance, outer.split())
    return found


def deck(corner, enable, folder, devices):
    stop = SETTLE + (CYCLES + 1) * 2 / FIN
    vreg = cmlbias.vreg(corner)
    tails = " ".join("@n.%s.nsg13_hv_nmos[ids]" % device for _, device in TAILS)
    body = f"""
VS vs 0 {vreg}
RS vs vreg 0.5
VH vddh 0 {{vddh}}
VD vdd 0 {{vdd}}
{cmlbias.bandgap("ibd", "ibi", "ibq", "ibh1", "ibh2")}
VCP sp 0 sin({vreg} 0.2 {FIN})
VCN sn 0 sin({vreg} -0.2 {FIN})
RCP sp ckp 50
RCN sn ckn 50
VEH enh 0 {vreg if enable else 0}

X0 vreg 0 ckp ckn ip in qp qn tp tn ibd div2q
XI vreg 0 ip in cip cin ibi spinebuf
XQ vreg 0 qp qn cqp cqn ibq spinebuf
CIP cip 0 150f
CIN cin 0 150f
CQP cqp 0 150f
CQN cqn 0 150f
XH1 vreg 0 tp tn h1p h1n enh ibh1 div2h
XH2 vreg 0 h1p h1n h2p h2n enh ibh2 div2h
CHP h2p 0 10f
CHN h2n 0 10f
"""
    control = f"""
option method=trap
save all {tails}
tran {0.1 / FIN:.4g} {stop:.6g} {SETTLE:.6g} {1 / (100 * FIN):.4g}
wrdata {os.path.join(folder, 'spine.txt')} v(cip)-v(cin) v(cqp)-v(cqn) {" ".join("v(%s)" % line for line in LINES)}
{cmlbias.junction_measures(devices)}
"""
    for figure, device in TAILS:
        control += f"""meas tran {figure}_a avg @n.{device}.nsg13_hv_nmos[ids]
let {figure} = {figure}_a * 1000
echo "{figure} = $&{figure}"
"""
    control += """meas tran ivreg_a avg i(VS)
let ivreg_ma = -ivreg_a * 1000
echo "ivreg_ma = $&ivreg_ma"
meas tran ivddh_a avg i(VH)
let ivddh_ma = -ivddh_a * 1000
echo "ivddh_ma = $&ivddh_ma"
"""
    return sim.deck_text(corner, "helper tap, EN_H %s" % ("on" if enable else "off"), body, control=control)


def run():
    corner = sim.Corner()
    devices = junctions(corner)
    jobs = []
    for name in RUNS:
        folder = os.path.join(corner.folder, "tap_" + name)
        jobs.append((folder, deck(corner, name == "on", folder, devices)))
    results = dict(zip(RUNS, sim.run_decks(jobs)))

    intervals, duties = {}, {"i": [], "q": []}
    spine, outputs, worst = [], [], []
    period = 2 / FIN
    for name, (folder, _) in zip(RUNS, jobs):
        columns = sim.read_columns(os.path.join(folder, "spine.txt"), 2 + len(LINES))
        times, line_i, line_q = columns[:3]
        i_rising, i_falling = crossings(times, line_i)
        q_rising, q_falling = crossings(times, line_q)
        intervals[name] = interval_errors(i_rising, i_falling, q_rising, q_falling)
        print("helper %s: interval errors (deg) %s" % (name, " ".join("%.3f" % e for e in intervals[name])),
              file=sys.stderr)
        duties["i"].append(measure.duty(i_rising, i_falling))
        duties["q"].append(measure.duty(q_rising, q_falling))

        swings = {line: 1e3 * measure.cycle_swing(times, values, max(SETTLE, times[0]), period, CYCLES)
                  for line, values in zip(LINES, columns[3:])}
        print("helper %s: swings (mV pp) %s" % (name, " ".join("%s %.1f" % item for item in swings.items())),
              file=sys.stderr)
        spine += [swings[line] for line in LINES[:4]]
        outputs += [swings[line] for line in LINES[4:]]
        device, volts = cmlbias.worst_junction(devices, results[name])
        print("helper %s: largest Vbc %.4f V on %s" % (name, volts, device), file=sys.stderr)
        worst.append((volts, device))

    sim.report("spacing_on_deg", measure.farthest(intervals["on"]))
    sim.report("spacing_off_deg", measure.farthest(intervals["off"]))
    sim.report("shift_deg", measure.farthest([on - off for on, off in zip(intervals["on"], intervals["off"])]))
    for phase in ("i", "q"):
        sim.report("duty_%s_pct" % phase, measure.farthest(duties[phase], 50.0))
    sim.report("spine_swing_mv", measure.farthest(spine, SPINE_TARGET_MV))
    sim.report("div2q_swing_mv", max(outputs))
    volts, device = max(worst)
    print("largest Vbc of div2q and the spinebufs: %.4f V on %s" % (volts, device), file=sys.stderr)
    sim.report("vbc_max_v", volts)
    for figure, _ in TAILS:
        sim.report(figure, sim.need(results["on"], figure, "in the helper-on run"))
    sim.report("ivreg_off_ma", sim.need(results["off"], "ivreg_ma", "in the helper-off run"))
    sim.report("ivddh_off_ma", sim.need(results["off"], "ivddh_ma", "in the helper-off run"))


if __name__ == "__main__":
    sim.main(run)
