"""refloss bench: refbuf and refdet on transistors clock the logic (d_cosim) through a loss of REF, at one corner.

REF comes from lockdet's loss-deck source and disturbance, stops low or high after as many edges as there, and
returns STOP_SPAN after its last rising edge. The warm decks start the logic in WARM through the loop bench's
wrapper, and bias_low brings it from reset into BIAS through a CTRL write on the RG pins. RG_ADDR stays on STATUS,
so RG_RDATA[7:4] shows the state.

The hold is judged as "Logic registers and sequencer" (Loss of reference) describes it. EN_SS, EN_FLL, PFD_EN, CNT_EN
and LOCK must be low from the SDC's bound on REF_LOST after REF_LOST rises to the RELEASE_EDGES-th CKS0 rising edge
after it falls, and no CKS0 edge from REF's last edge to one read past that may change the state. The step must be
redone, which is WARM's new window (LD_RST falls) on CKS0 edge RELEASE_EDGES + 1 after REF_LOST falls, or BIAS's end
(EN_H rises) on edge BIAS_CYCLES + RELEASE_EDGES, each within one edge, with the deck ending in the state it should.

The logic takes REF_LOST through a bridge of its own that is late by most of that bound, so that the decks show the
hold with the routed logic's allowance: EN_SS falls just inside the bound, as late as the flow lets it.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import cosim  # noqa: E402
import detector  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
import top  # noqa: E402

T_REF = detector.T_REF
LOGIC_CYCLE = detector.LOGIC_CYCLE
DECK = "bench/refloss.sp"
PACKAGE = os.path.join(sim.ROOT, "rtl", "tally_pkg.sv")
SDC = os.path.join(sim.ROOT, "flow", "tally_logic.sdc")

# In warm_low at typ CKS0 rose on noise 77, 133 and 189 ns after REF's last edge, and REF_LOST rose at 24 ns.
STOP_SPAN = 200e-9
GUARD = detector.LOSS_GUARD    # CKS0 edges later than this after REF's last edge are chatter
EARLY = 0.2e-9                 # EN_SS falling sooner than this before the bound shows less than its allowance
READ_DELAY = 0.5e-9            # RG_RDATA is read this long after a CKS0 rising edge
RELEASE_EDGES = 4              # the hold clears on the second edge after REF_LOST falls, its synchroniser two later
SOURCE_OHMS = 100
OUTPUT_LOAD = "5f"
SOURCE_EDGE = 50e-12
# REF's 3.17 GHz tone at 6.3 points a cycle, where lockdet's loss decks take eight. At ss the three decks took 9 % fewer
# iterations than at 40 ps, and every CKS0 edge while REF was stopped, REF_LOST and each resume came within 25 ps of
# theirs (failure note 181).
STEP = 50e-12

GATED = ("EN_SS", "EN_FLL", "PFD_EN", "CNT_EN", "LOCK")
STATE_BITS = ("RG_RDATA7", "RG_RDATA6", "RG_RDATA5", "RG_RDATA4")
SAVED = ["ref", "ckr", "cks0", "cks1", "lost", "ld_rst", "en_h"] + [name.lower() for name in GATED + STATE_BITS]

# The REF_LOST bridge's delay leaves d_cosim's delay, the output bridge's edge and one step of the input bridge's
# timing to the bound, so that EN_SS crosses VDD/2 within the bound and at most one step before it.
def ref_lost_delay(latency):
    delay = latency - bridge_seconds(cosim.LOGIC_DELAY) - bridge_seconds(cosim.OUTPUT_EDGE) - STEP
    if delay <= 0:
        raise sim.SimulationError("a bound of %g s leaves no delay for REF_LOST's bridge" % latency)
    return delay


def bridge_seconds(value):
    """A bridge constant of cosim ("100p", "50p") in seconds."""
    match = re.fullmatch(r"(%s)([fpn]?)" % sim.NUMBER, value)
    if not match:
        raise sim.SimulationError("not a bridge time: %r" % (value,))
    return float(match.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}[match.group(2)]


# The bound on REF_LOST to the gated outputs that the flow times.
BOUND_LINE = re.compile(r"^set_max_delay\s+(%s)\s+-ignore_clock_latency\s+-from\s+\[get_ports ref_lost\]\s+"
                        r"-to\s+\[get_ports\s+\{([^{}]*)\}\]\s*$" % sim.NUMBER, re.MULTILINE)


def sdc_bound(text=None):
    """The SDC's bound (s) from REF_LOST to the gated outputs; none, two, or a bound to other outputs than GATED fails."""
    if text is None:
        with open(SDC) as handle:
            text = handle.read()
    found = BOUND_LINE.findall(text)
    if len(found) != 1:
        raise sim.SimulationError("SDC: %d bounds from REF_LOST to the gated outputs" % len(found))
    value, outputs = found[0]
    if sorted(outputs.split()) != sorted(name.lower() for name in GATED):
        raise sim.SimulationError("SDC: REF_LOST's bound reaches %s, not %s" % (outputs, " ".join(GATED).lower()))
    bound = float(value) * 1e-9
    if bound <= 0:
        raise sim.SimulationError("SDC: REF_LOST's bound is %s ns" % value)
    return bound


# BIAS DECK
# RST_N falls at 0.5 ns and rises at 20 ns. CTRL is written over the CKS0 edges between 40 and 60 ns, and the
# address then moves to STATUS. BIAS starts some 25 ns after the write and has run for about five cycles when REF
# stops, so a timer that only paused would end BIAS five edges early.
RESET_FALL, RESET_RISE = 0.5e-9, 20e-9
WRITE_FROM, WRITE_TO = 40e-9, 60e-9
BIAS_EDGES = 24                # REF rising edges before the loss


def package_value(name, text=None):
    """An integer localparam or a state code of rtl/tally_pkg.sv; missing or unreadable fails."""
    if text is None:
        with open(PACKAGE) as handle:
            text = handle.read()
    found = re.findall(r"\b%s\s*=\s*(?:\d+'d)?(\d+)\s*[;,]" % re.escape(name), text)
    if len(found) != 1:
        raise sim.SimulationError("tally_pkg: %d values of %s" % (len(found), name))
    return int(found[0])


# REF
PWL_LINE = re.compile(r"^VREF (\S+) 0 PWL\(([^()]*)\)$")


def pwl_points(line):
    """(time, volts) pairs of lockdet's REF source line; another form, an odd count or a time that does not
    increase fails."""
    match = PWL_LINE.match(line.strip())
    if not match:
        raise sim.SimulationError("not a REF source line: %r" % line[:60])
    fields = match.group(2).split()
    if not fields or len(fields) % 2:
        raise sim.SimulationError("REF source: %d PWL fields, not pairs" % len(fields))
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise sim.SimulationError("REF source: a PWL field is not a number")
    points = list(zip(values[0::2], values[1::2]))
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise sim.SimulationError("REF source: PWL times do not increase")
    return points


def ref_points(before, stop_high, span, until):
    """REF's PWL points as lockdet's loss decks drive it (`before` rising edges, then held low or high), back `span`
    after its last rising edge and running to `until`. The return is lockdet's source shifted so that its second
    rising edge falls `span` after the last one, taken from its last point at the held level before that edge."""
    first = pwl_points(detector.ref_source(before, stop_high))
    last_edge = detector.REF_EDGE + (before - 1) * T_REF
    shift = last_edge + span - (detector.REF_EDGE + T_REF)
    cycles = int((until - shift) / T_REF) + 2
    again = pwl_points(detector.ref_source(cycles, False))
    held = first[-1][1]
    rise = detector.REF_EDGE + T_REF
    kept = [k for k, (t, v) in enumerate(again) if t < rise and v == held]
    if not kept:
        raise sim.SimulationError("REF: lockdet's source never sits at %g V before its second edge" % held)
    joined = first + [(t + shift, v) for t, v in again[kept[-1]:]]
    if any(b[0] <= a[0] for a, b in zip(joined, joined[1:])):
        raise sim.SimulationError("REF: the return overlaps the first burst (span %g s)" % span)
    return joined


def ref_line(points, node):
    return cosim.wrap("VREF %s 0 PWL(%s)" % (node, " ".join("%.12g %g" % point for point in points)))


# LOGIC
def drive(port, changes, vdd):
    """A logic input from a source through SOURCE_OHMS; changes are (time, high) pairs, the first at t = 0."""
    if not changes or changes[0][0] != 0.0:
        raise sim.SimulationError("%s: the drive must start at t = 0" % port)
    node = port.lower()
    points = [(0.0, vdd if changes[0][1] else 0.0)]
    for (t, high), (_, before) in zip(changes[1:], changes):
        if high != before:
            points += [(t, vdd if before else 0.0), (t + SOURCE_EDGE, vdd if high else 0.0)]
    return ["V_%s %s_drive 0 PWL(%s)" % (node, node, " ".join("%.12g %g" % p for p in points)),
            "R_%s %s_drive %s %d" % (node, node, node, SOURCE_OHMS)]


def logic_nodes():
    wired = {"VDD": "vdd", "VSS": "0", "CLK": "cks0", "REF_LOST": "lost"}
    return [wired.get(port, port.lower()) for port in cosim.PORTS]


def register_drives(address, writes=()):
    """RG_ADDR held at address, and each (time from, time to, address, data) write over the edges in between."""
    changes = {"RG_WE": [(0.0, False)], "RG_ADDR1": [(0.0, bool(address & 2))], "RG_ADDR0": [(0.0, bool(address & 1))]}
    changes.update({"RG_WDATA%d" % bit: [(0.0, False)] for bit in range(8)})
    for start, stop, target, data in writes:
        changes["RG_WE"] += [(start, True), (stop, False)]
        for bit, name in ((1, "RG_ADDR1"), (0, "RG_ADDR0")):
            changes[name] += [(start, bool(target >> bit & 1)), (stop, bool(address >> bit & 1))]
        for bit in range(8):
            changes["RG_WDATA%d" % bit] += [(start, bool(data >> bit & 1)), (stop, False)]
    return changes


def cases():
    status = package_value("ADDR_STATUS")
    warm = {"RST_N": [(0.0, True)], "PG": [(0.0, True)]}
    warm.update(register_drives(status))
    bias = {"RST_N": [(0.0, True), (RESET_FALL, False), (RESET_RISE, True)], "PG": [(0.0, True)]}
    bias.update(register_drives(status, [(WRITE_FROM, WRITE_TO, package_value("ADDR_CTRL"), top.CTRL_ENABLE)]))
    edges = {high: cycles for _, cycles, high in detector.LOSS_DECKS}
    release = RELEASE_EDGES + 1
    bias_end = package_value("BIAS_CYCLES") + RELEASE_EDGES
    return [
        {"name": "warm_low", "before": edges[False], "high": False, "warm": True, "inputs": warm,
         "state": "ST_WARM", "end_state": "ST_WARM", "resume": ("LD_RST", False, release), "held_high": "EN_SS"},
        {"name": "warm_high", "before": edges[True], "high": True, "warm": True, "inputs": warm,
         "state": "ST_WARM", "end_state": "ST_WARM", "resume": ("LD_RST", False, release), "held_high": "EN_SS"},
        {"name": "bias_low", "before": BIAS_EDGES, "high": False, "warm": False, "inputs": bias,
         "state": "ST_BIAS", "end_state": "ST_SEARCH", "resume": ("EN_H", True, bias_end), "held_high": None},
    ]


def stop_time(case):
    """The run's end: two logic cycles past the resume edge, counted from REF's return."""
    back = detector.REF_EDGE + (case["before"] - 1) * T_REF + STOP_SPAN
    return back + (case["resume"][2] + 3) * LOGIC_CYCLE


def body(corner, case, latency):
    vdd = corner.vdd
    lines = [ref_line(ref_points(case["before"], case["high"], STOP_SPAN, stop_time(case)), "tone0")]
    lines += detector.disturbance(vdd)
    lines.append("RS tone%d ref 50" % len(detector.REF_TONES))
    if case["warm"]:
        lines.append(cosim.logic_subckt(sim.ROOT, top.warm_ctrl(top.OVERRIDE_BAND, top.TRIM),
                                        top.warm_high(top.OVERRIDE_BAND, top.TRIM), ref_lost_delay(latency)))
    else:
        lines.append(cosim.logic_subckt(sim.ROOT, ref_lost_delay=ref_lost_delay(latency)))
    lines.append(cosim.wrap("Xlogic " + " ".join(logic_nodes()) + " tally_logic"))
    for port in cosim.INPUTS:
        if port not in ("CLK", "REF_LOST"):
            lines += drive(port, case["inputs"].get(port, [(0.0, False)]), vdd)
    lines += ["C_%s %s 0 %s" % (port.lower(), port.lower(), OUTPUT_LOAD) for port in cosim.OUTPUTS]
    return "\n".join(lines)


def job(corner, case, latency):
    control = "\n".join(["tran 1p %.12g 0 %.12g" % (stop_time(case), STEP), "rusage all",
                         "wrdata %s.txt %s" % (case["name"], " ".join("v(%s)" % node for node in SAVED))])
    text = sim.deck_text(corner, "refloss bench: " + case["name"], body(corner, case, latency), includes=[DECK],
                         control=control)
    return os.path.join(corner.folder, case["name"]), text


# MEASURES
def loss_span(t, ref, cks0, half):
    """(REF's last rising edge before its longest gap, its first after it, CKS0's rising edges from GUARD after the
    first to the second). REF is judged at its mean, 0 V; a REF that never stops for two periods fails."""
    rises = measure.crossings(t, ref, 0.0, True)
    gaps = [(b - a, a, b) for a, b in zip(rises, rises[1:])]
    if not gaps or max(gaps)[0] < 2 * T_REF:
        raise sim.SimulationError("REF never stops for two periods")
    _, last, back = max(gaps)
    chatter = [x for x in measure.crossings(t, cks0, half, True) if last + GUARD < x < back]
    return last, back, chatter


def lost_times(t, lost, half, last, back):
    """REF_LOST's first rise after REF's last edge and before its return, and its first fall after that rise (None
    if it stays high); no rise fails."""
    rises = [x for x in measure.crossings(t, lost, half, True) if last < x < back]
    if not rises:
        raise sim.SimulationError("REF_LOST never rose while REF was stopped")
    falls = [x for x in measure.crossings(t, lost, half, False) if x > rises[0]]
    return rises[0], falls[0] if falls else None


def nth_edge(edges, after, n):
    """The n-th edge later than `after` (n from 1), or None."""
    later = [x for x in edges if x > after]
    return later[n - 1] if len(later) >= n else None


def high_within(t, v, half, start, stop):
    """Whether v is above half anywhere in [start, stop], its interpolated ends included."""
    if stop <= start or t[0] > start:
        raise sim.SimulationError("high_within: window %.4g-%.4g s outside the waveform" % (start, stop))
    sampler = detector.Sampler(t)
    ends = [sampler.at(v, start)] + ([sampler.at(v, stop)] if stop < t[-1] else [])
    return any(x > half for x in ends) or any(x > half for s, x in zip(t, v) if start < s < stop)


def read_codes(t, bits, half, times):
    """The number that the bit waveforms (first the MSB) show at each of the given times."""
    sampler = detector.Sampler(t)
    codes = []
    for when in times:
        code = 0
        for wave in bits:
            code = code * 2 + (1 if sampler.at(wave, when) > half else 0)
        codes.append(code)
    return codes


def changes(codes):
    return sum(1 for a, b in zip(codes, codes[1:]) if a != b)


def edges_to(edges, after, event):
    """Edges later than `after` up to and including `event`."""
    return len([x for x in edges if after < x <= event])


def deck_figures(t, w, half, case, codes_of, latency):
    """Hold failures and figures of one deck, the enables judged from latency (s) after REF_LOST rises; codes_of maps
    a state name to its code. An enable held high before the loss that falls sooner than EARLY before latency fails,
    because the deck then does not show the logic's allowance."""
    missing = [name for name in SAVED if name not in w]
    if missing:
        raise sim.SimulationError("%s: no waveform of %s" % (case["name"], ", ".join(missing)))
    last, back, chatter = loss_span(t, w["ref"], w["cks0"], half)
    lost_rise, lost_fall = lost_times(t, w["lost"], half, last, back)
    cks0 = measure.crossings(t, w["cks0"], half, True)
    failures, notes = 0, []

    # ENABLES UNDER THE HOLD
    release = nth_edge(cks0, lost_fall, RELEASE_EDGES) if lost_fall is not None else None
    hold_end = release if release is not None else t[-1]
    for name in GATED:
        if high_within(t, w[name.lower()], half, lost_rise + latency, hold_end):
            failures += 1
            notes.append("%s high under the hold (%.2f to %.2f ns)" % (name, (lost_rise + latency) * 1e9,
                                                                     hold_end * 1e9))
    held = case["held_high"]
    gate_ns = None
    if held:
        if not high_within(t, w[held.lower()], half, last - LOGIC_CYCLE, last):
            raise sim.SimulationError("%s: %s was not high before the loss, so its hold shows nothing" % (
                case["name"], held))
        gate = [x for x in measure.crossings(t, w[held.lower()], half, False) if x > last]
        if gate and gate[0] < lost_rise + latency - EARLY:
            raise sim.SimulationError("%s: %s fell %.3f ns after REF_LOST, sooner than the bound of %.3f ns allows" % (
                case["name"], held, (gate[0] - lost_rise) * 1e9, latency * 1e9))
        if gate:
            gate_ns = (gate[0] - lost_rise) * 1e9

    # STATE WHILE STOPPED AND HELD
    bits = [w[name.lower()] for name in STATE_BITS]
    before = read_codes(t, bits, half, [last])[0]
    if before != codes_of[case["state"]]:
        raise sim.SimulationError("%s: state %d before the loss, not %s" % (case["name"], before, case["state"]))
    after = nth_edge(cks0, hold_end, 1) or t[-1]
    reads = [x + READ_DELAY for x in cks0 if last < x <= after and x + READ_DELAY < t[-1]]
    codes = [before] + read_codes(t, bits, half, reads)
    moved = changes(codes)
    if moved:
        failures += moved
        notes.append("state read %s from the loss to the hold's release" % " ".join("%d" % c for c in codes))

    # RESUME
    port, rising, expected = case["resume"]
    resume_ns = None
    if lost_fall is None:
        failures += 1
        notes.append("REF_LOST never fell after REF returned")
    else:
        events = [x for x in measure.crossings(t, w[port.lower()], half, rising) if x > lost_fall]
        count = edges_to(cks0, lost_fall, events[0]) if events else None
        end = read_codes(t, bits, half, [t[-1] - LOGIC_CYCLE / 4])[0]
        lit = not held or high_within(t, w[held.lower()], half, t[-1] - LOGIC_CYCLE / 4, t[-1])
        if count is None or abs(count - expected) > 1 or end != codes_of[case["end_state"]] or not lit:
            failures += 1
            notes.append("not resumed: %s %s after %s CKS0 edges (expected %d), state %d at the end%s" % (
                port, "rise" if rising else "fall", "no" if count is None else "%d" % count, expected, end,
                "" if lit else ", %s low" % held))
        if events:
            resume_ns = (events[0] - back) * 1e9
            notes.append("%s %s on CKS0 edge %d after REF_LOST fell" % (port, "rose" if rising else "fell", count))
    after_lost = [x for x in chatter if x > lost_rise]
    if gate_ns is not None:
        notes.append("%s fell %.3f ns after REF_LOST rose" % (held, gate_ns))
    print("%s: REF stopped %s at %.2f ns and back at %.2f ns; CKS0 rose at %s ns, %d of them after REF_LOST "
          "(%.2f ns); REF_LOST fell at %s ns%s" % (
              case["name"], "high" if case["high"] else "low", last * 1e9, back * 1e9,
              " ".join("%.2f" % (x * 1e9) for x in chatter) or "no time", len(after_lost), lost_rise * 1e9,
              "never" if lost_fall is None else "%.2f" % (lost_fall * 1e9),
              "".join("; " + note for note in notes)), file=sys.stderr)
    return {"failures": failures, "cks0_edges": len(chatter), "lost_ns": (lost_rise - last) * 1e9,
            "resume_ns": resume_ns, "gate_ns": gate_ns,
            "edge_after_lost_ns": (after_lost[0] - lost_rise) * 1e9 if after_lost else None}


def run():
    corner = sim.Corner()
    with open(PACKAGE) as handle:
        text = handle.read()
    chosen = cases()
    codes_of = {name: package_value(name, text) for case in chosen for name in (case["state"], case["end_state"])}
    latency = sdc_bound()
    jobs = [job(corner, case, latency) for case in chosen]
    sim.run_decks(jobs)
    spent = detector.deck_cpu(corner, [case["name"] for case in chosen])

    half = corner.vdd / 2
    total, figures = 0, []
    for case in chosen:
        columns = sim.read_columns(os.path.join(corner.folder, case["name"], case["name"] + ".txt"), len(SAVED))
        found = deck_figures(columns[0], dict(zip(SAVED, columns[1:])), half, case, codes_of, latency)
        total += found["failures"]
        figures.append((case["name"], found))
    print("refloss: enables judged from %.3f ns after REF_LOST, REF_LOST into the logic %.3f ns late; decks %.0f s, "
          "bench %.0f s CPU" % (latency * 1e9, ref_lost_delay(latency) * 1e9, spent, sim.cpu_seconds()), file=sys.stderr)

    sim.report("hold_failures", total)
    for name, found in figures:
        sim.report("%s_cks0_edges" % name, found["cks0_edges"])
        sim.report("%s_lost_ns" % name, found["lost_ns"])
        for key in ("resume_ns", "gate_ns", "edge_after_lost_ns"):
            if found[key] is not None:
                sim.report("%s_%s" % (name, key), found[key])


if __name__ == "__main__":
    sim.main(run)
