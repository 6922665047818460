"""Loop bench: tally_lock on transistors with the logic co-simulated through d_cosim, warm start, at every corner.

The specification lets two runs stand in for the whole loop where the whole deck would take over 30 minutes a
corner, which it does at every corner here (some 65 CPU minutes at typ). Sign-off therefore runs the two runs at
typ, ss and ff (--deck two, the default):
  ten-cycle run   every analog block on transistors (the coil is its pi model) and the logic through d_cosim,
                  started in lock. The whole deck's two CTRL writes close the loop at the sixth logic edge, about
                  61 ns in (5 ns later when refbuf's divider starts in its other state), with the bank settled for
                  two logic cycles, and the run lasts ten reference cycles from the last sampling edge before EN_SS.
                  A per-corner REF delay puts the first sample some 20 degrees from the lock point, which is the
                  samplers' own zero, from a straight-line fit of each edge's held sample (VA or VB, read 1 ns after
                  the edge) against the sampled phase.
  settling run    one CTRL write (override band, warm start and enable together), which closes the loop a logic
                  cycle earlier, and 40 reference cycles from EN_SS, with vco, div2q, div2h, cml2cmos and tspc2 as
                  stand-ins. vco_phase_bhv (model/spice/) integrates only its phase against 6.4 GHz, so its
                  frequency does not depend on the step, and the run takes a 6 ps step; it tunes on VI and VP
                  against VREG, with K_I and K_P from the band decks and its frequency, amplitude and tail current
                  from the preset deck. The loop closes on the override band, so the stand-in ignores the bank bits.
                  With EN_H low the dividers carry no signal into the loop and their stand-ins are loads; div2q_bhv
                  draws the VREG current of a 4 ns deck of div2q at 6.4 GHz into both spine buffers and the off
                  div2h, driven as the oscillator stand-in drives it. A per-corner REF delay presets about 45
                  degrees. The tank's crossings are taken from the stand-in's phase state.
The whole 40-cycle deck (--deck whole, `make loop CORNER=typ`) stays outside signoff run, at typ only; its figures
are recorded with the commit they ran on in doc/loop-whole.md. With --stand-ins NAME,.. (development only) it takes the named blocks'
stand-ins in place of their transistors.

Drive: REF is a 0.8 V pp 200 MHz trapezoid with 100 ps edges from a 50 ohm source, delayed to preset the phase
error; VDDH and VDD from the corner's supplies; RST_N and the register port from 100 ohm sources whose edges fall
midway between the logic clock's edges. Load: 150 fF on each of the four spine lines, 5 fF on each logic output.

Preset: VC and VI start (.ic) at the VI that gives 6.4 GHz on the override band in the top. The vco bench's band
decks find the crossing and K_I, K_P with the tank's real loads, but from an ideal 2.5 V supply through 0.5 ohm and
50 uA bias sources. In the top, bgr and ldo feed the tank, and at ss their 61.7 uA and some 2.517 V left it 5.8 MHz
slow (failure note 90). One more deck, the band decks' circuit on bgr and ldo at the crossing (VP at VREG/2, as the
idle pump holds it), gives the frequency there, and K_I moves VI by the difference. The settling run's stand-in draws
its tail current from t = 0, so VREG there stays at its operating point, a few mV above the preset deck's once its
tank runs; a 20 ps run of the settling deck gives that point, and the settling run's VI moves with it. The tank
starts from the balanced operating point, kicked by a 200 uA, 50 ps current pulse across it (failure note 07).

Whole deck: the register port writes CTRL with the override band, and one logic cycle later with warm start and
enable, so that the bank settles for two logic cycles before the loop closes; EN_SS rises at the sixth edge of the
logic clock, about 61 ns into the run, and the run lasts 40 reference cycles from there. Its REF delay (539.9 ps)
gave 41 degrees in its last run. The whole deck converges only narrowly: for a few single settings (REF delay
541.6 ps, or 543.6 ps with the earlier R_P) it stops on its time step at the eleventh REF edge (failure note 08).
signoff voids a run whose output names any ngspice error, so the bench does not retry: a deck that stops fails the
bench at once. It prints locked, freq_err_ppm and cycle_slips as the settling run defines them below, power_mw
over the last 20 cycles, init_ferr_mhz, init_phase_deg, en_h_max_v, bank_alternation_deg and fc_est_mhz, and writes
the sampled phase error at every edge to loop_phase.csv.

Figures of the ten-cycle run: ten_count and ten_cycles (tank cycles over the ten reference cycles, from the rising
crossings and the sampled phase at both ends: 320 in a right count), ten_count_err (largest miss of 32 in any one
cycle), ten_correction_sign (+1 when VP's fitted slope against the phase error and K_P have opposite signs, so that
the pump pulls the tank back towards the lock point), ten_vp_slope_mv_per_deg (that slope), ten_preset_deg and
ten_final_deg (first and last error from the fitted lock point), ten_gain_v_per_rad (the samplers' fitted gain),
ten_max_error_deg (largest error over the run), ten_vi_step_mv (VI over the ten cycles), ten_cycle_slips,
ten_flag_end, ten_ok (right count in every cycle, right sign, no slip, every error within 90 degrees of the lock
point, where the samplers' slope turns, FLAG low and the warm-start state at the end); power_mw (VDDH and VDD over
the last five reference cycles, in lock with the helper off; printed only when ten_ok is 1), en_h_max_v (EN_H over
that window), init_ferr_mhz (the free-running tank's error over the 1.5 reference cycles before EN_SS).
Figures of the settling run: settle_locked (1 when there is no cycle slip, the sampled phase error stays within 10
degrees over the last 10 reference cycles, FLAG is low at the end and the logic is in the warm-start state, EN_SS
high and EN_H low; LOCK is not used, since it rises only after a check that ends a later window),
settle_freq_err_ppm (mean frequency over the last 20 reference cycles from 6.4 GHz), settle_cycle_slips,
settle_init_phase_deg, settle_init_ferr_mhz, settle_last_max_deg.
locked is 1 only when ten_ok and settle_locked are both 1, freq_err_ppm is the settling run's and cycle_slips the sum
of both runs'. preset_vi_v is the preset, settle_preset_vi_v the settling run's, band_vi_v the band decks'
crossing. stderr says which run made which
figure, lists both runs' edges and prints each run's CPU time.
"""

import argparse
import bisect
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import cosim  # noqa: E402
import linear_loop  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
import vco  # noqa: E402

F_REF = 200e6
F_TARGET = 6.4e9
T_REF = 1.0 / F_REF
CYCLES = 40
OVERRIDE_BAND = 3
TRIM = linear_loop.TRIM
PRESET_DEG = 45.0
# REF delay giving the preset error: 41 degrees in the last whole run at typ (541.6 ps, nearer 45, stops; note 08).
REF_DELAY = 0.5399e-9
# Logic cycles between the override write and the enable: the bank settles with the loop still open.
BANK_SETTLE_CYCLES = 1
# Time from REF's first edge to EN_SS: reset synchroniser, the two register writes, LDO, WARM (six logic edges).
PRE_PHASE = 62e-9
SPINE_LOAD = "150f"

# TEN CYCLES IN LOCK
TEN_CYCLES = 10
# The whole deck's two CTRL writes, so that EN_SS rises at the sixth logic edge with the bank settled for two logic
# cycles. With one write (override, warm start and enable together) the bank took the override code at the LDO
# state, one logic cycle before EN_SS, and the tank was still 6.3 MHz off at typ (failure note 94).
# refbuf's divider may start in the other state, and the logic's edges then come 5 ns later (EN_SS at 51.3 ns at
# typ and 51.4 ns at ss with one write, 56.1 ns at ff; 61.3 ns at typ and 61.1 ns at ff with two).
TEN_PRE_PHASE = {"typ": 62e-9, "ss": 62e-9, "ff": 67e-9}
TEN_PRESET_DEG = 20.0
TEN_LEAST_SPAN_DEG = 5.0
# Held samples and VP are read 1 ns after their edge, inside the 5 ns hold, so that the last edge's reading falls
# within the run.
HOLD_READ = 1e-9
# Power is taken over the last reference cycles of the ten, where the loop has held for longest.
POWER_CYCLES = 5
# REF delay for a preset near TEN_PRESET_DEG, from the last ten-cycle run at that corner.
TEN_REF_DELAY = {"typ": 0.5374e-9, "ss": 0.4768e-9, "ff": 0.4778e-9}

# PRESET FROM THE REGULATOR
# The band decks feed the tank from an ideal 2.5 V and 50 uA bias sources, but in the top bgr and ldo feed it (at ss
# 61.7 uA and some 2.517 V), which moved the tank 5.8 MHz. One deck of the band decks' circuit on bgr and ldo at the
# crossing gives the VI for the top.

# SETTLING ON STAND-INS
SETTLE_STAND_INS = ("vco", "div2q", "div2h", "cml2cmos", "tspc2")
DIVIDER_SETTLE_NS = 2.0
DIVIDER_WINDOW_NS = 2.0
# The stand-in's frequency does not depend on the step, so the step follows vcobuf, the samplers and refbuf's edges.
# On a 20 ns slice at ss, 6 ps held every sample within 0.2 mV and every sampled phase within 0.53 deg (a steady
# 0.45 to 0.52 deg) of the 3 ps run, at 0.6 of its CPU time; 10 ps missed by up to 0.7 mV and 1.9 deg. With the
# maximum step binding, the truncation tolerance is left at ngspice's own 7 rather than d_cosim's 1.
SETTLE_STEP_PS = 6.0
# EN_SS at the fifth logic edge, about 51.4 ns in, or 5 ns later with refbuf's divider in its other state.
SETTLE_PRE_PHASE = 52e-9
SETTLE_OPTIONS = "xtrtol=7"
# REF delay for a preset near PRESET_DEG, from the last settling run at that corner.
SETTLE_REF_DELAY = {"typ": 0.6106e-9, "ss": 0.4649e-9, "ff": 0.5515e-9}
# The oscillator's stand-in integrates only its phase against 6.4 GHz, so that its frequency holds at any step.
STAND_IN_SUBCKT = {"vco": "vco_phase_bhv"}
STAND_IN_FILES = {"vco": "model/spice/vco_phase_bhv.spice"}
STAND_IN_BLOCKS = ("bgr", "ldo", "vco", "vcobuf", "div2q", "spinebuf", "div2h", "cml2cmos", "tspc2",
                   "refbuf", "refdet", "sspd", "lockdet", "gmpump", "lpf", "pfd", "fllpump", "vimon", "lvlup")


def stand_in_name(block):
    """The subcircuit that stands in for block."""
    return STAND_IN_SUBCKT.get(block, block + "_bhv")


def stand_in_file(block):
    return STAND_IN_FILES.get(block, "model/spice/%s_bhv.spice" % block)


def top_netlist(stand_ins, parameters=None):
    """tally_lock (and tspcdiv4) text with the named blocks swapped for their stand-ins.

    parameters maps a stand-in to its fitted values, which are written on each of its instance lines."""
    parameters = parameters or {}
    texts = []
    for name in ("tspcdiv4", "tally_lock"):
        with open(os.path.join(sim.ROOT, "analog", name + ".spice")) as handle:
            text = handle.read()
        for block in stand_ins:
            fitted = "".join(" %s=%.9g" % item for item in sorted(parameters.get(block, {}).items()))
            text = re.sub(r"^(X\S+\s.*\s)%s[ \t]*$" % block, r"\g<1>%s%s" % (stand_in_name(block), fitted), text,
                          flags=re.M)
        texts.append(text)
    return "\n".join(texts)


def register_writes(writes, start):
    """PWL text for RG_ADDR, RG_WDATA and RG_WE: each write (cycle, address, data) held for one logic cycle."""
    names = ["RG_ADDR1", "RG_ADDR0"] + ["RG_WDATA%d" % bit for bit in range(7, -1, -1)] + ["RG_WE"]
    points = {name: [(0.0, 0)] for name in names}
    for cycle, address, data in writes:
        moment = start + cycle * 2 * T_REF
        levels = {"RG_ADDR1": address >> 1 & 1, "RG_ADDR0": address & 1, "RG_WE": 1}
        for bit in range(8):
            levels["RG_WDATA%d" % bit] = data >> bit & 1
        for name in names:
            points[name].append((moment, levels[name]))
        points["RG_WE"].append((moment + 2 * T_REF, 0))
    lines = []
    for name in names:
        pwl = ["0 0"]
        level = 0
        for moment, new in points[name][1:]:
            if new != level:
                pwl.append("%.4e {%d*vdd}" % (moment, level))
                pwl.append("%.4e {%d*vdd}" % (moment + 50e-12, new))
                level = new
        lines.append("V%s src_%s 0 PWL(%s)" % (name.lower(), name.lower(), " ".join(pwl)))
        lines.append("R%s src_%s %s 100" % (name.lower(), name.lower(), name.lower()))
    return "\n".join(lines)


def warm_start_writes(band, trim):
    """CTRL writes for a warm start: first the override code alone, so that the bank settles with the loop idle,
    then the same with warm start and enable."""
    code = trim << 6 | band << 3 | 1 << 2
    return [(0, 0, code), (BANK_SETTLE_CYCLES, 0, code | 1 << 1 | 1)]


def deck(corner, stand_ins, vi, ref_delay, stop, writes=None, parameters=None, probes=(),
         title="tally-lock loop, warm start", step_ps=vco.STEP_PS, options=""):
    """The loop deck; by default the whole deck's CTRL writes, and probes adds wrdata lines to its control block.

    step_ps is the largest time step, and options adds to the deck's .options line."""
    if writes is None:
        writes = warm_start_writes(OVERRIDE_BAND, TRIM)
    # Writes start after the reset synchroniser, at a REF falling edge: midway between the logic clock's edges.
    first_write = ref_delay + 5 * T_REF + T_REF / 2
    body = [
        top_netlist(stand_ins, parameters),
        cosim.logic_subckt(sim.ROOT),
        "Vvddh vddh 0 {vddh}",
        "Vvdd vdd_pin 0 {vdd}",
        "Vref ref_src 0 PULSE(0 0.8 %.6e 100p 100p 2.4n 5n)" % ref_delay,
        "Rref ref_src ref 50",
        "Vrst rst_src 0 PWL(0 0 %.4e 0 %.4e {vdd})" % (ref_delay + T_REF + T_REF / 2,
                                                      ref_delay + T_REF + T_REF / 2 + 50e-12),
        "Rrst rst_src rst_n 100",
        register_writes(writes, first_write),
        "Xdut vddh vdd_pin 0 ref cki_p cki_n ckq_p ckq_n rst_n lock clk_cfg rg_addr1 rg_addr0 "
        + " ".join("rg_wdata%d" % bit for bit in range(7, -1, -1)) + " rg_we "
        + " ".join("rg_rdata%d" % bit for bit in range(7, -1, -1)) + " tally_lock",
    ]
    for line in ("cki_p", "cki_n", "ckq_p", "ckq_n"):
        body.append("Cspine_%s %s 0 %s" % (line, line, SPINE_LOAD))
    for node in ["lock", "clk_cfg"] + ["rg_rdata%d" % bit for bit in range(8)]:
        body.append("Cload_%s %s 0 5f" % (node, node))
    body += [
        # The tank starts from a balanced operating point, so the bench kicks it as the vco bench does. An .ic
        # on the tank nodes instead would hold them off the coil's own common mode and feed VREG until t = 0.
        "Ikick xdut.tankp xdut.tankn PULSE(0 200u 0 10p 10p 50p 1)",
        ".ic v(xdut.vc)=%.4f v(xdut.vi)=%.4f" % (vi, vi),
        # rshunt: 1 pA at most a node, so that the operating point converges with the comparators disabled
        ".options method=trap rshunt=1e12 abstol=1e-10 vntol=1e-5" + (" " + options if options else ""),
        ".tran %gp %.4e 0 %gp" % (step_ps, stop, step_ps),
    ]
    control = "\n".join([
        "run",
        "wrdata tank.txt v(xdut.tankp)-v(xdut.tankn) v(clk_cfg) v(xdut.cks1)",
        "wrdata supply.txt i(vvddh) i(vvdd) v(xdut.en_ss) v(xdut.en_h) v(lock) v(xdut.flag)",
        "wrdata control.txt v(xdut.vp) v(xdut.vi) v(xdut.vc) v(xdut.byp_h) v(xdut.vreg)",
        "print mean(v(xdut.vi))",
    ] + list(probes))
    includes = [stand_in_file(name) for name in stand_ins]
    return sim.deck_text(corner, title, "\n".join(body), includes, control)


def sampling_instants(clock0, clock1, times, vdd):
    """Falling edges of both sampling phases, merged in time order."""
    edges = measure.crossings(times, clock0, vdd / 2, rising=False)
    edges += measure.crossings(times, clock1, vdd / 2, rising=False)
    return sorted(edges)


def analyse(folder, corner):
    times, tank, clock0, clock1 = sim.read_columns(os.path.join(folder, "tank.txt"), 3)
    stimes, iddh, idd, en_ss, en_h, lock, flag = sim.read_columns(os.path.join(folder, "supply.txt"), 6)
    ctimes, vp, vi = sim.read_columns(os.path.join(folder, "control.txt"), 5)[:3]
    rising = measure.crossings(times, tank, 0.0, rising=True)
    instants = sampling_instants(clock0, clock1, times, corner.vdd)
    enable = measure.crossings(stimes, en_ss, corner.vdd / 2, rising=True)
    # The logic's warm-start state drives EN_SS high and EN_H low; LOCK rises only after a later check.
    warm_state = en_ss[-1] > corner.vdd / 2 and en_h[-1] < corner.vdd / 2
    return dict(times=times, rising=rising, instants=instants, enable=enable, stimes=stimes, iddh=iddh,
                idd=idd, en_h=en_h, lock=lock, flag=flag, warm_state=warm_state, clock0=clock0, clock1=clock1,
                ctimes=ctimes, vp=vp, vi=vi)


def ref_delay_for(delay, preset, target=PRESET_DEG):
    """REF delay that moves the first sampled phase error from preset to target (later REF: later sample)."""
    shift = measure.wrap_degrees(target - preset) / 360.0 / F_TARGET
    return (delay + shift) % T_REF


# TEN CYCLES AND SETTLING RUN

def one_write(band, trim):
    """One CTRL write with the override code, warm start and enable together."""
    return [(0, 0, trim << 6 | band << 3 | 1 << 2 | 1 << 1 | 1)]


def value_at(times, values, moment):
    """A sampled waveform's value at moment, linearly interpolated."""
    if not times or moment < times[0] or moment > times[-1]:
        raise sim.SimulationError("value_at: %.4g s outside the waveform" % moment)
    index = bisect.bisect_left(times, moment)
    if times[index] == moment:
        return values[index]
    fraction = (moment - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def line_fit(xs, ys):
    """Least-squares straight line through the points: (slope, intercept)."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise sim.SimulationError("line_fit: need three or more points in two equal lists")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0.0:
        raise sim.SimulationError("line_fit: every x is the same")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def tank_cycles(rising, instants):
    """Tank cycles in each interval between neighbouring sampling instants: the rising crossings inside it, plus the
    sampled phase's change across it as a share of a cycle, so that a crossing that moves across an instant does not
    miscount."""
    if len(instants) < 2:
        raise sim.SimulationError("tank_cycles: fewer than two sampling instants")
    if not rising or rising[0] > instants[0] or rising[-1] < instants[-1]:
        raise sim.SimulationError("tank_cycles: the tank's crossings do not span the sampling instants")
    phases = measure.sampled_phase(rising, instants)
    return [bisect.bisect_right(rising, later) - bisect.bisect_right(rising, earlier) + (after - before) / 360.0
            for earlier, later, before, after in zip(instants, instants[1:], phases, phases[1:])]


def correction(phases, samples, pump, least_span=TEN_LEAST_SPAN_DEG):
    """Lock point and the pump's response from sampled phases (deg, unwrapped), held samples (V) and the pump's
    output (V) at the same edges.

    The held sample against the phase gives the samplers' gain and their zero, which is the lock point; pump_slope is
    the pump output's fitted slope against the phase error. The correction has the right sign when pump_slope and
    the oscillator's gain for that output have opposite signs, which is the caller's to judge. Fails when the phase
    spans under least_span."""
    if max(phases) - min(phases) < least_span:
        raise sim.SimulationError("the sampled phase spans %.2f deg, under %.1f: too close to the lock point to "
                                  "show a correction" % (max(phases) - min(phases), least_span))
    gain, offset = line_fit(phases, samples)
    if gain == 0.0:
        raise sim.SimulationError("the held samples do not follow the phase")
    lock_point = -offset / gain
    errors = [phase - lock_point for phase in phases]
    return dict(gain_v_per_deg=gain, lock_point=lock_point, errors=errors, pump_slope=line_fit(errors, pump)[0])


def ten_verdict(cycles, sign, errors, flag_end, warm_state):
    """True when every cycle counts 32, the correction's sign is +1, no cycle slips, every error stays within a
    quarter cycle of the lock point, FLAG is low and the logic is in the warm-start state."""
    if not cycles or not errors:
        raise sim.SimulationError("ten_verdict: no cycles or no errors")
    # Beyond a quarter cycle from the lock point the samplers' slope turns, and the loop heads for a slip.
    held = max(abs(e) for e in errors) < 90.0
    return (all(round(c) == 32 for c in cycles) and sign == 1 and measure.cycle_slips(errors) == 0 and held
            and not flag_end and warm_state)


def oscillator_fit(band, preset):
    """vco_phase_bhv's parameters at this corner, on the override band alone (the code stays put): the gains from
    the band decks, the frequency, amplitude and tail current from the preset deck on bgr and ldo.

    The stand-in tunes on VI and VP against VREG, as the varactors do against the tank's common mode, so f_top is
    its frequency with both 1.25 V below VREG. The decks ran the tank at the loop's 3 ps step, which lowers it by
    (omega h)^2/12; the stand-in has no such warp and takes the frequencies as measured."""
    f_top = (preset["f_hz"] - band["ki_hz_per_v"] * (band["vi"] - preset["vreg"] + vco.VP_QUIESCENT)
             - band["kp_hz_per_v"] * (preset["vp"] - preset["vreg"] + vco.VP_QUIESCENT))
    return {"f_top": f_top, "k_i": band["ki_hz_per_v"], "k_p": band["kp_hz_per_v"],
            "amp": preset["amplitude_v"] / 2, "itail": preset["itail_ma"] * 1e-3, "f_carrier": F_TARGET}


# The band decks' ideal supply and bias sources, and what takes their place in the preset deck.
REGULATED_SWAPS = (
    ("VSUP_VCO vsup 0 2.5", "VSUP_VCO vreg vreg_ldo 0"),
    ("RSUP_VCO vsup vreg 0.5", ""),
    ("VSUP_LOAD vsupl 0 2.5", "VSUP_LOAD vregl vreg_ldo 0"),
    ("RSUP_LOAD vsupl vregl 0.5", ""),
    ("IBT vddh ibt 50u", "\n".join([
        "Xbgr vddh 0 vdd vbg ibt ibd ibsi ibsq ib4 ib5 bgr",
        "RIB4 ib4 0 18k",
        "RIB5 ib5 0 18k",
        "Xldo vddh vdd 0 vbg vdd vreg_ldo pg ldo",
        "CPG pg 0 5f",
    ])),
    ("IBD vddh ibd 50u", ""),
    ("IBSI vddh ibsi 50u", ""),
    ("IBSQ vddh ibsq 50u", ""),
)


def regulated_deck(corner, band_code, vi, settings):
    """The band decks' oscillator deck at one VI, fed by bgr and ldo as in the top.

    IB0 to IB3 bias the vco, div2q and both spinebufs, IB4 and IB5 go into 18 kohm (about 0.9 V), VP is held at
    VREG/2 as the idle pump holds it before EN_SS, and the bank bits ride on VREG as lvlup drives them."""
    text = vco.oscillator_deck(corner, band_code, [(vi, vco.VP_QUIESCENT)], settings)
    for old, new in REGULATED_SWAPS:
        if old not in text:
            raise sim.SimulationError("preset deck: the band deck has no line '%s'" % old)
        text = text.replace(old, new)
    lines = []
    for line in text.splitlines():
        bit = re.match(r"^VB([012]) b([012]) 0 (\S+)$", line)
        if line.startswith("VVP vp 0 "):
            line = "EVP vp 0 vreg_ldo 0 0.5"
        elif bit:
            line = "EB%s b%s 0 vreg_ldo 0 %d" % (bit.group(1), bit.group(2), float(bit.group(3)) > 0)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "EVP vp" not in text or text.count("EB") != 3:
        raise sim.SimulationError("preset deck: VP or a bank bit of the band deck not found")
    return text.replace("wrdata tank.txt", "wrdata regulator.txt v(vreg_ldo) v(vp)\nwrdata tank.txt")


def regulated_preset(corner, band, band_code=OVERRIDE_BAND):
    """VI that gives 6.4 GHz in the top, from one preset deck at the band decks' crossing and their K_I; with the
    deck's frequency, VREG, VP, amplitude and tail current there."""
    folder = os.path.join(corner.folder, "preset")
    # With bgr and ldo in the deck KLU found a singular matrix at typ and ff, where the band decks take it first.
    settings = tuple(sorted(vco.settings_order(corner), key=lambda chosen: not chosen.startswith("sparse")))
    vco.run_oscillator((folder, regulated_deck(corner, band_code, band["vi"], settings[0]), settings))
    measured = vco.read_deck(folder, corner, band_code, [(band["vi"], vco.VP_QUIESCENT)])[0]
    times, vreg, vp = sim.read_columns(os.path.join(folder, "regulator.txt"), 2)
    start, stop = vco.window_starts(1)[0] * 1e-9, (vco.window_starts(1)[0] + vco.WINDOW_NS) * 1e-9
    if band["ki_hz_per_v"] <= 0.0:
        raise sim.SimulationError("K_I of %.4g Hz/V: the preset cannot be corrected" % band["ki_hz_per_v"])
    return {
        "vi": band["vi"] + (F_TARGET - measured["f_hz"]) / band["ki_hz_per_v"],
        "f_hz": measured["f_hz"],
        "vreg": measure.average(times, vreg, start, stop),
        "vp": measure.average(times, vp, start, stop),
        "amplitude_v": measured["vpp"],
        "itail_ma": measured["itail_ma"],
    }


def divider_deck(corner, band):
    """div2q at 6.4 GHz, driven as the oscillator stand-in drives it, into both spine buffers and the off div2h."""
    side = band["amplitude_v"] / 4
    body = "\n".join([
        "VS vs 0 %g" % vco.VREG,
        "RS vs vreg 0.5",
        "VMQ vreg vq 0",
        "VH vddh 0 {vddh}",
        "IBD vddh ibd 50u",
        "IBI vddh ibi 50u",
        "IBQ vddh ibq 50u",
        "VCP sp 0 sin(%g %.4g %g)" % (vco.VREG, side, F_TARGET),
        "VCN sn 0 sin(%g %.4g %g)" % (vco.VREG, -side, F_TARGET),
        "RCP sp tp 20",
        "RCN sn tn 20",
        "VEH enh 0 0",
        "X0 vq 0 tp tn ip in qp qn tapp tapn ibd div2q",
        "C_WIP ip 0 6f",
        "C_WIN in 0 6f",
        "C_WQP qp 0 6f",
        "C_WQN qn 0 6f",
        "XI vreg 0 ip in cip cin ibi spinebuf",
        "XQ vreg 0 qp qn cqp cqn ibq spinebuf",
        "CIP cip 0 150f",
        "CIN cin 0 150f",
        "CQP cqp 0 150f",
        "CQN cqn 0 150f",
        "C_WTAP tapp 0 5f",
        "C_WTAN tapn 0 5f",
        "XH1 vreg 0 tapp tapn h1p h1n enh div2h",
        ".options method=trap",
        ".tran %gp %gn 0 %gp" % (vco.STEP_PS, DIVIDER_SETTLE_NS + DIVIDER_WINDOW_NS, vco.STEP_PS),
    ])
    control = "\n".join([
        "run",
        "meas tran idiv2q avg i(VMQ) from=%gn to=%gn" % (DIVIDER_SETTLE_NS, DIVIDER_SETTLE_NS + DIVIDER_WINDOW_NS),
        "print idiv2q",
    ])
    return sim.deck_text(corner, "div2q current at 6.4 GHz for its stand-in", body, control=control)


def instants_from(waves, count, before):
    """count sampling instants with the bank of each (0 on CKS0, 1 on CKS1), from the last before EN_SS rose if
    before, else from the first after it."""
    if not waves["enable"]:
        raise sim.SimulationError("EN_SS never rose")
    t_enable = waves["enable"][0]
    vdd = waves["vdd"]
    labelled = sorted([(t, 0) for t in measure.crossings(waves["times"], waves["clock0"], vdd / 2, rising=False)]
                      + [(t, 1) for t in measure.crossings(waves["times"], waves["clock1"], vdd / 2, rising=False)])
    first = [k for k, (t, _) in enumerate(labelled) if t > t_enable]
    if not first:
        raise sim.SimulationError("no sampling edge after EN_SS")
    start = first[0] - 1 if before else first[0]
    chosen = labelled[max(start, 0):][:count]
    if start < 0 or len(chosen) < count:
        raise sim.SimulationError("only %d of %d sampling edges around EN_SS" % (len(chosen), count))
    return t_enable, chosen


def ten_cycle_run(corner, vi):
    """Ten reference cycles on transistors alone, started in lock."""
    delay = TEN_REF_DELAY[corner.name]
    stop = delay + TEN_PRE_PHASE[corner.name] + TEN_CYCLES * T_REF + 0.2e-9
    folder = os.path.join(corner.folder, "ten")
    probes = ["wrdata held.txt v(xdut.va_p)-v(xdut.va_n) v(xdut.vb_p)-v(xdut.vb_n)", "rusage all"]
    text = deck(corner, [], vi, delay, stop, probes=probes,
                title="tally-lock loop, ten cycles in lock")
    return folder, text, delay


def settling_run(corner, vi, parameters, stop=None, name="settle"):
    """40 reference cycles with the oscillator and the dividers as stand-ins fitted at this corner.

    One CTRL write (override, warm start and enable together) closes the loop a logic cycle earlier than the
    whole deck's two: the stand-in ignores the bank bits, so the bank needs no time to settle. stop cuts the run
    short, for the operating-point deck."""
    delay = SETTLE_REF_DELAY[corner.name]
    # One REF period more than EN_SS needs at typ and ss: refbuf's divider may start in the other state, as it does
    # at ff, and the logic's edges then come 5 ns later.
    if stop is None:
        stop = delay + SETTLE_PRE_PHASE + T_REF + CYCLES * T_REF + 0.2e-9
    folder = os.path.join(corner.folder, name)
    probes = ["wrdata phase.txt v(xdut.xvco.phase)", "rusage all"]
    text = deck(corner, list(SETTLE_STAND_INS), vi, delay, stop, writes=one_write(OVERRIDE_BAND, TRIM),
                parameters=parameters, probes=probes, title="tally-lock loop, settling on fitted stand-ins",
                step_ps=SETTLE_STEP_PS, options=SETTLE_OPTIONS)
    return folder, text, delay


def settling_preset(corner, preset, parameters):
    """The settling run's VI: the preset moved by VREG's difference between the settling deck's operating point and
    the preset deck.

    The stand-in draws its tail current from t = 0, so VREG in the settling run stays at its operating point, where
    the preset deck's VREG falls by a few mV as its tank starts (2.5182 to 2.5164 V at ss), and the stand-in tunes
    on VI against VREG. A 20 ps run of the settling deck gives that operating point."""
    folder, text, _ = settling_run(corner, preset["vi"], parameters, stop=20e-12, name="settle_op")
    sim.run_deck(folder, text)
    times, vreg = sim.read_columns(os.path.join(folder, "control.txt"), 5)[0::5]
    return preset["vi"] + vreg[0] - preset["vreg"], vreg[0]


def phase_crossings(times, phase, carrier=F_TARGET):
    """Rising zero crossings of amp*sin(2*pi*carrier*t + phase), from the stand-in's phase state (rad): where its
    cycle count carrier*t + phase/(2*pi) passes a whole number, linearly interpolated between points."""
    if len(times) != len(phase) or len(times) < 2:
        raise sim.SimulationError("phase_crossings: need two equal sequences of at least two points")
    found = []
    counts = [carrier * t + p / (2 * math.pi) for t, p in zip(times, phase)]
    for k in range(1, len(times)):
        if counts[k] <= counts[k - 1]:
            raise sim.SimulationError("phase_crossings: the phase runs backwards at %.4g s" % times[k])
        for whole in range(math.floor(counts[k - 1]) + 1, math.floor(counts[k]) + 1):
            fraction = (whole - counts[k - 1]) / (counts[k] - counts[k - 1])
            found.append(times[k - 1] + fraction * (times[k] - times[k - 1]))
    return found


def free_running_error(rising, t_enable):
    """Mean frequency error over the 1.5 reference cycles before EN_SS (Hz)."""
    return measure.mean_frequency(rising, t_enable - 1.5 * T_REF, t_enable) - F_TARGET


def report_ten(corner, folder, delay, band):
    waves = analyse(folder, corner)
    waves["vdd"] = corner.vdd
    htimes, held_a, held_b = sim.read_columns(os.path.join(folder, "held.txt"), 2)
    t_enable, chosen = instants_from(waves, TEN_CYCLES + 1, before=True)
    instants = [t for t, _ in chosen]
    samples = [value_at(htimes, held_b if bank else held_a, t + HOLD_READ) for t, bank in chosen]
    pump = [value_at(waves["ctimes"], waves["vp"], t + HOLD_READ) for t in instants]
    cycles = tank_cycles(waves["rising"], instants)
    phases = measure.unwrap_degrees(measure.sampled_phase(waves["rising"], instants))
    found = correction(phases, samples, pump)
    slips = measure.cycle_slips(found["errors"])
    sign = 1 if found["pump_slope"] * band["kp_hz_per_v"] < 0 else -1
    count_err = max(abs(round(c) - 32) for c in cycles)
    vi_step = value_at(waves["ctimes"], waves["vi"], instants[-1]) - value_at(waves["ctimes"], waves["vi"],
                                                                                instants[0])
    flag_end = waves["flag"][-1] > corner.vdd / 2
    window = (instants[-1 - POWER_CYCLES], instants[-1])
    power = measure.supply_power([(corner.vddh, measure.average(waves["stimes"], waves["iddh"], *window)),
                                  (corner.vdd, measure.average(waves["stimes"], waves["idd"], *window))])
    en_h_window = [v for t, v in zip(waves["stimes"], waves["en_h"]) if window[0] <= t <= window[1]]
    for index, ((moment, bank), cycle, phase, error, sample, vp) in enumerate(
            zip(chosen, cycles + [None], phases, found["errors"], samples, pump)):
        print("ten-cycle run: edge %2d  t = %8.3f ns  bank %s  phase %8.3f deg  error %7.3f deg  held %7.4f V  "
              "VP %.4f V  tank cycles to the next edge %s"
              % (index, moment * 1e9, "AB"[bank], phase, error, sample, vp,
                 "-" if cycle is None else "%.3f" % cycle), file=sys.stderr)
    good = ten_verdict(cycles, sign, found["errors"], flag_end, waves["warm_state"])
    print("ten-cycle run: EN_SS at %.3f ns, lock point %.2f deg, REF delay %.1f ps gave a preset of %.1f deg, "
          "%.1f ps would give %.0f deg; VI moved %.2f mV" % (
              t_enable * 1e9, found["lock_point"], delay * 1e12, found["errors"][0],
              ref_delay_for(delay, found["errors"][0], TEN_PRESET_DEG) * 1e12, TEN_PRESET_DEG, vi_step * 1e3),
          file=sys.stderr)
    figures = {
        "ten_ok": int(good),
        "ten_count": round(sum(cycles)),
        "ten_cycles": sum(cycles),
        "ten_count_err": count_err,
        "ten_correction_sign": sign,
        "ten_vp_slope_mv_per_deg": found["pump_slope"] * 1e3,
        "ten_preset_deg": found["errors"][0],
        "ten_final_deg": found["errors"][-1],
        "ten_max_error_deg": max(abs(e) for e in found["errors"]),
        "ten_gain_v_per_rad": found["gain_v_per_deg"] * 180 / math.pi,
        "ten_vi_step_mv": vi_step * 1e3,
        "ten_cycle_slips": slips,
        "ten_flag_end": int(flag_end),
        "init_ferr_mhz": free_running_error(waves["rising"], t_enable) / 1e6,
        "en_h_max_v": max(en_h_window),
    }
    # Power is a figure of the loop in lock only.
    if good:
        figures["power_mw"] = power * 1e3
    else:
        print("power_mw not reported: the ten-cycle run did not hold (%.1f mW over its last %d cycles)"
              % (power * 1e3, POWER_CYCLES), file=sys.stderr)
    return good, slips, figures


def report_settle(corner, folder, delay):
    waves = analyse(folder, corner)
    waves["vdd"] = corner.vdd
    ptimes, phase = sim.read_columns(os.path.join(folder, "phase.txt"), 1)
    # The stand-in's crossings come from its phase state: the coarse step would misplace them on the waveform.
    waves["rising"] = phase_crossings(ptimes, phase)
    t_enable, chosen = instants_from(waves, CYCLES, before=False)
    instants = [t for t, _ in chosen]
    init_ferr = free_running_error(waves["rising"], t_enable)
    phases = measure.sampled_phase(waves["rising"], instants)
    errors, lock_point = measure.phase_errors(phases, 5)
    slips = measure.cycle_slips(errors)
    frequency = measure.mean_frequency(waves["rising"], instants[CYCLES - 20], instants[-1])
    flag_end = waves["flag"][-1] > corner.vdd / 2
    settled = max(abs(e) for e in errors[-10:]) < 10.0
    good = slips == 0 and settled and not flag_end and waves["warm_state"]
    for index, (moment, error) in enumerate(zip(instants, errors)):
        print("settling run: edge %2d  t = %8.3f ns  phase error = %8.3f deg" % (index, moment * 1e9, error),
              file=sys.stderr)
    print("settling run: EN_SS at %.3f ns, lock point %.2f deg, REF delay %.1f ps gave a preset of %.1f deg, "
          "%.1f ps would give %.0f deg" % (t_enable * 1e9, lock_point, delay * 1e12, errors[0],
                                           ref_delay_for(delay, errors[0]) * 1e12, PRESET_DEG), file=sys.stderr)
    ppm = abs(frequency - F_TARGET) / F_TARGET * 1e6
    return good, slips, ppm, {
        "settle_locked": int(good),
        "settle_freq_err_ppm": ppm,
        "settle_cycle_slips": slips,
        "settle_init_phase_deg": errors[0],
        "settle_init_ferr_mhz": init_ferr / 1e6,
        "settle_last_max_deg": max(abs(e) for e in errors[-10:]),
    }


def cpu_of(folder):
    """ngspice's analysis time from the run's log (elapsed, the CPU time on an idle core), for the printout."""
    with open(os.path.join(folder, "ngspice.log"), errors="replace") as handle:
        found = re.findall(r"^\s*Total analysis time \(seconds\)\s*=\s*(" + sim.NUMBER + ")", handle.read(), re.M)
    if not found:
        raise sim.SimulationError("no analysis time in %s" % folder)
    return float(found[-1])


def two_runs(corner):
    """loop_lock, loop_freq, loop_slips and the typical corner's power and free-running error."""
    before = sim.cpu_seconds()
    band = vco.vi_for_frequency(corner, OVERRIDE_BAND, F_TARGET)
    print("band decks: VI = %.4f V on band %d, K_I = %.1f MHz/V, K_P = %.1f MHz/V"
          % (band["vi"], OVERRIDE_BAND, band["ki_hz_per_v"] / 1e6, band["kp_hz_per_v"] / 1e6), file=sys.stderr)
    preset = regulated_preset(corner, band)
    print("preset deck on bgr and ldo: %.3f MHz at VI %.4f V, VREG %.4f V, VP %.4f V, %.3f V pp, %.3f mA; "
          "preset VI = %.4f V" % (preset["f_hz"] / 1e6, band["vi"], preset["vreg"], preset["vp"],
                                  preset["amplitude_v"], preset["itail_ma"], preset["vi"]), file=sys.stderr)
    divider = sim.run_deck(os.path.join(corner.folder, "divider"), divider_deck(corner, band))
    divider_current = sim.need(divider, "idiv2q", "in the div2q deck")
    if divider_current <= 0.0:
        raise sim.SimulationError("div2q draws %.4g A from VREG: a probe or a sign is wrong" % divider_current)

    parameters = {"vco": oscillator_fit(band, preset), "div2q": {"iq": divider_current}}
    for block in ("vco", "div2q"):
        print("settling run: %s stand-in fitted at %s: %s" % (block, corner.name, ", ".join(
            "%s = %.6g" % item for item in sorted(parameters[block].items()))), file=sys.stderr)
    settle_vi, settle_vreg = settling_preset(corner, preset, parameters)
    print("settling run: VREG %.4f V at its operating point, preset VI = %.4f V" % (settle_vreg, settle_vi),
          file=sys.stderr)
    print("fits: %.0f CPU s" % (sim.cpu_seconds() - before), file=sys.stderr)
    ten_folder, ten_text, ten_delay = ten_cycle_run(corner, preset["vi"])
    settle_folder, settle_text, settle_delay = settling_run(corner, settle_vi, parameters)
    # The two runs side by side: each is one ngspice on one thread, and the bench's time is then the longer one's.
    sim.run_decks([(ten_folder, ten_text), (settle_folder, settle_text)], workers=2)
    print("ten-cycle run: %.0f s, settling run: %.0f s of ngspice's analysis time (elapsed; the bench's CPU time "
          "is in cpu_s.txt)" % (cpu_of(ten_folder), cpu_of(settle_folder)), file=sys.stderr)
    sim.report("preset_vi_v", preset["vi"])
    sim.report("settle_preset_vi_v", settle_vi)
    sim.report("band_vi_v", band["vi"])

    ten_good, ten_slips, ten_figures = report_ten(corner, ten_folder, ten_delay, band)
    settle_good, settle_slips, ppm, settle_figures = report_settle(corner, settle_folder, settle_delay)
    for name, value in list(ten_figures.items()) + list(settle_figures.items()):
        sim.report(name, value)
    print("figures ten_*, power_mw, init_ferr_mhz, en_h_max_v: ten-cycle run, every block on transistors "
          "(schematic), logic through d_cosim; settle_*: settling run, vco, div2q, div2h, cml2cmos and tspc2 as "
          "stand-ins fitted at %s" % corner.name, file=sys.stderr)
    print("locked: both runs; freq_err_ppm: settling run; cycle_slips: both runs", file=sys.stderr)
    sim.report("locked", int(ten_good and settle_good))
    sim.report("freq_err_ppm", ppm)
    sim.report("cycle_slips", ten_slips + settle_slips)


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck", choices=("two", "whole"), default="two",
                        help="two: the ten-cycle and settling runs (sign-off); whole: the 40-cycle transistor deck")
    parser.add_argument("--stand-ins", default="")
    options = parser.parse_args()
    stand_ins = [name for name in options.stand_ins.split(",") if name]
    unknown = [name for name in stand_ins if name not in STAND_IN_BLOCKS]
    if unknown:
        raise sim.SimulationError("no stand-in for %s" % ", ".join(unknown))
    corner = sim.Corner()
    cosim.build(sim.ROOT)
    if options.deck == "two":
        if stand_ins:
            raise sim.SimulationError("--stand-ins serves the whole deck alone")
        two_runs(corner)
        return

    if corner.name != "typ":
        raise sim.SimulationError("the whole deck runs at typ only; at %s use the two runs" % corner.name)
    if "vco" in stand_ins:
        # The stand-in's defaults give 6.4 GHz with VI 1.25 V below VREG.
        vi, k_i = vco.VREG - vco.VP_QUIESCENT, 110e6
    else:
        band = vco.vi_for_frequency(corner, OVERRIDE_BAND, F_TARGET)
        vi, k_i = regulated_preset(corner, band)["vi"], band["ki_hz_per_v"]
    print("preset VI = %.4f V on band %d, K_I = %.1f MHz/V"
          % (vi, OVERRIDE_BAND, k_i / 1e6), file=sys.stderr)
    whole_run(corner, stand_ins, vi)


def whole_run(corner, stand_ins, vi):
    # The REF delay that presets the phase error comes from the last whole run at typ; the run prints the preset
    # it got, and a design change that moves the lock point shows there.
    delay = REF_DELAY
    stop = delay + PRE_PHASE + CYCLES * T_REF + 0.2e-9
    folder = os.path.join(corner.folder, "run")
    sim.run_deck(folder, deck(corner, stand_ins, vi, delay, stop))
    sim.report("preset_vi_v", vi)
    waves = analyse(folder, corner)
    if not waves["enable"]:
        raise sim.SimulationError("EN_SS never rose")
    t_enable = waves["enable"][0]
    print("EN_SS rose at %.3f ns" % (t_enable * 1e9), file=sys.stderr)
    instants = [t for t in waves["instants"] if t > t_enable][:CYCLES]
    if len(instants) < CYCLES:
        raise sim.SimulationError("only %d sampling edges after EN_SS; PRE_PHASE too short?" % len(instants))
    free = [t for t in waves["rising"] if t_enable - 1.5 * T_REF <= t <= t_enable]
    init_ferr = measure.mean_frequency(free, free[0], free[-1]) - F_TARGET
    phases = measure.sampled_phase(waves["rising"], instants)
    errors, lock_point = measure.phase_errors(phases, 5)
    slips = measure.cycle_slips(errors)
    window = (instants[CYCLES - 20], instants[-1])
    frequency = measure.mean_frequency(waves["rising"], *window)
    power = measure.supply_power([(corner.vddh, measure.average(waves["stimes"], waves["iddh"], *window)),
                                  (corner.vdd, measure.average(waves["stimes"], waves["idd"], *window))])
    flag_end = waves["flag"][-1] > corner.vdd / 2
    settled = max(abs(e) for e in errors[-10:]) < 10.0
    locked = int(slips == 0 and settled and not flag_end and waves["warm_state"])
    en_h_window = [v for t, v in zip(waves["stimes"], waves["en_h"]) if window[0] <= t <= window[1]]

    with open(os.path.join(corner.folder, "loop_phase.csv"), "w") as handle:
        handle.write("edge,time_ns,phase_deg,error_deg\n")
        for index, (moment, phase, error) in enumerate(zip(instants, phases, errors)):
            handle.write("%d,%.4f,%.3f,%.3f\n" % (index, moment * 1e9, phase, error))
            print("edge %2d  t = %8.3f ns  phase error = %8.3f deg" % (index, moment * 1e9, error),
                  file=sys.stderr)
    print("lock point %.2f deg; REF delay %.1f ps gave a preset of %.1f deg, %.1f ps would give %.0f deg"
          % (lock_point, delay * 1e12, errors[0], ref_delay_for(delay, errors[0]) * 1e12, PRESET_DEG),
          file=sys.stderr)

    sim.report("locked", locked)
    sim.report("freq_err_ppm", abs(frequency - F_TARGET) / F_TARGET * 1e6)
    sim.report("cycle_slips", slips)
    # Power is a figure of the locked loop only.
    if locked:
        sim.report("power_mw", power * 1e3)
    else:
        print("power_mw not reported: the run did not hold lock (%.1f mW over the window)" % (power * 1e3),
              file=sys.stderr)
    sim.report("init_ferr_mhz", init_ferr / 1e6)
    sim.report("init_phase_deg", errors[0])
    sim.report("en_h_max_v", max(en_h_window))
    # Banks A and B take alternate edges: the even-odd difference of the settled phase is the f_ref/2 pattern.
    sim.report("bank_alternation_deg", sum(errors[-10::2]) / 5 - sum(errors[-9::2]) / 5)
    # Crossover from the early decay of the phase-step response (single-pole estimate over edges 1 to 5).
    if errors[1] * errors[5] > 0 and abs(errors[5]) < abs(errors[1]):
        sim.report("fc_est_mhz", math.log(errors[1] / errors[5]) / (2 * math.pi * 4 * T_REF) / 1e6)
    else:
        print("fc_est_mhz not estimated: the error does not decay over edges 1 to 5", file=sys.stderr)


if __name__ == "__main__":
    sim.main(run)
