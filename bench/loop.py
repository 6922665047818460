"""Loop bench: tally_lock on transistors with the logic co-simulated through d_cosim, warm start, at every corner.

The transistor deck has every analog block on transistors (the coil is its pi model) and the logic through d_cosim,
started in lock. At typ the bench runs it for 40 reference cycles from the first sampling edge (the whole deck), and
`make loop CORNER=typ` is that same bench. At ss and ff the bench runs in its place, side by side, the two runs that
the specification lets stand in for the whole loop:
  ten-cycle run   the transistor deck stopped after ten reference cycles. The same function writes it and the whole
                  deck, which differ only in their stop time, and both start from the same operating-point deck.
  settling run    80 reference cycles from the first sampling edge, with vco, div2q, div2h, cml2cmos and tspc2 as
                  stand-ins. vco_phase_bhv (model/spice/) integrates only its phase against 6.4 GHz, so its
                  frequency does not depend on the step, and the run takes a 20 ps step; it tunes on VI and VP
                  against VREG, with K_I and K_P from the band decks and its frequency, amplitude and tail current
                  from the preset deck, and it rings at that amplitude from t = 0. The loop closes on the override
                  band, so the stand-in ignores the bank bits. With EN_H low the dividers carry no signal into the
                  loop and their stand-ins are loads; div2q_bhv draws the VREG current of a 4 ns deck of div2q at
                  6.4 GHz into both spine buffers and the off div2h, driven as the oscillator stand-in drives it. A
                  per-corner REF delay presets about 45 degrees. The tank's crossings are taken from the stand-in's
                  phase state.
The transistor deck's per-corner REF delay puts the first sample some 40 degrees from the lock point.

Start: every run begins at t = 0 in the warm-start state, as the specification allows (preset codes and voltages
with a phase error). The logic comes from tb/tally_logic_warm.sv, which cosim.py compiles into a library of its
own: the sequencer in WARM with CTRL holding the override band, warm start, enable and the operating pump trim, the
reset synchroniser released and PG synchronised high, so that no register write, reset release or synchroniser runs
on transistors. RST_N is held high and the register port low from t = 0. The CTRL trim field is written by
linear_loop.field_for() from linear_loop.TRIM; the codes.txt of each run shows the trim and bank that the pump and
tank saw, and a run whose codes leave the preset fails. EN_SS, BYP and VIM_EN rise with the logic's first
evaluation, 0.1 ns into the run: the transistor deck's operating point fails with the pump and the bypass on
(failure note 126), and the pump's turn-on moves the tank by under half a degree (failure note 110). LD_RST is low
at the operating point too, and the wrapper gives it the cycle that clears the lock detector's chain on entering
WARM, from 0.1 ns to the next clock edge. refdet's timer starts cleared (.ic), so that REF_LOST is low from the
operating point on.

Drive: REF is a 0.8 V pp 200 MHz trapezoid with 100 ps edges from a 50 ohm source. It sits at its mean (0.4 V)
through the operating point and falls at t = 0, so that refbuf's coupling capacitor starts with its running
charge, and its first rising edge comes after REF_EARLIEST plus the delay that presets the phase error. VDDH and VDD
from the corner's supplies. Load: 150 fF on each of the four spine lines, 200 fF on CLK_CFG (a routed clock or a
pad), 5 fF on each other logic output.

Preset: VC and VI start (.ic) at the VI that gives 6.4 GHz on the override band in the top. The vco bench's band
decks find the crossing and K_I, K_P with the tank's real loads and bgr's bias, but from an ideal 2.5 V supply
through 0.5 ohm. In the top the ldo feeds the tank, some 2.517 V at ss (failure note 90, from the time when the band
decks also took ideal 50 uA biases). One more deck, the band decks' circuit on bgr and ldo at the crossing (VP at
VREG/2), gives the frequency there, and K_I moves VI by the difference. The transistor deck's tank starts from an
initial condition across it (no kick source): TP - TN held through the operating point at the voltage that, with
the current it drives through the coil, rings at the preset deck's amplitude, about the tank's own common mode (VREG
less half the tail current through a winding). With the tank free its operating point fails at typ (failure notes
177 and 235), so the operating-point deck, the transistor deck run for 20 ps, holds it the same way about the preset
deck's VREG, and the run then holds it about the operating-point deck's VREG. Each operating-point deck that fails
is run again with VI 1 and 2 mV either side, and a run whose own operating point fails is made again with the
operating-point deck's as its .nodeset (at typ, where its own failed, the run takes that nodeset first), and the
bench says so. The settling run has an operating-point deck of its own, and its VI moves by that deck's VREG less
the preset deck's, since the stand-in tunes against VREG.

Figures of the whole deck (typ): locked (no cycle slip over the 41 edges, every error of the last 10 within 10
degrees of the mean phase of the last five edges, FLAG low at the end, the warm-start state held throughout and
ten_ok; LOCK is not used, since it rises only after a check that ends a later window), freq_err_ppm (mean frequency
over the last 20 reference cycles from 6.4 GHz), cycle_slips, last_max_deg (the largest of those last 10 errors),
power_mw (VDDH and VDD over the same 20 cycles; printed only when locked is 1), en_h_max_v (EN_H there),
final_error_deg (the mean error of the last five edges from the samplers' zero that the ten-cycle checks fit), and
bank_alternation_deg (bank A's mean error over the last 10 edges less bank B's). Its edge table, the model
comparison and the scale fit take the errors from the samplers' zero, which is the model's own zero: after 40
cycles the phase still sits some 8 degrees from it at typ (failure note 236).
Figures of the ten-cycle checks, on the ten-cycle run at ss and ff and on the whole deck's first ten cycles at typ:
ten_count and ten_cycles (tank cycles over the ten reference cycles, from the rising crossings and the sampled phase
at both ends: 320 in a right count), ten_count_err (largest miss of 32 in any one cycle), ten_correction_sign (+1
when VP's fitted slope against the phase error and K_P have opposite signs, so that the pump pulls the tank back
towards the lock point), ten_vp_slope_mv_per_deg (that slope), ten_vp_ratio (that slope over A_s G_P R_P, with A_s
the run's own held-sample fit over the same edges, ten_path_gain_v_per_rad, and G_P, R_P from the model bench's
gmpump and lpf decks at this corner), ten_vi_ratio (VI's change less VREG's from the first edge to the last, over
G_I A_s T sum(e) / (C_I + C2) summed over every edge but the last, C_I and C2 from the model bench's lpf deck: with
BYP on they share VI), ten_preset_deg and ten_final_deg (first and last error from the lock point, which here is the
samplers' own zero, from a straight-line fit of each edge's held sample, VA or VB read 1 ns after the edge, against
the sampled phase), ten_gain_v_per_rad (the samplers' fitted gain over every edge, which sets the lock point),
ten_max_error_deg (largest error over the cycles), ten_vi_step_mv (VI over the ten cycles), ten_cycle_slips,
ten_flag_end, ten_ok (right count in every cycle, right sign, ten_vp_ratio within 25 % of 1 and ten_vi_ratio within
a factor of two of it, no slip, every error within 90 degrees of the lock point, where the samplers' slope turns,
FLAG low where the ten-cycle run ends and the warm-start state held throughout), init_ferr_mhz (the free-running error of the preset:
with EN_SS high from t = 0 there is no time before it, so the tank's mean frequency over the ten cycles is taken less
K_P times VP's mean excursion from VREG/2 and K_I times VI's mean excursion from its preset, both against VREG, with
the band decks' K_P and K_I), ten_model_vp_ratio and ten_model_vi_ratio (the two ratios read the same way on the
model's sampled loop from the same preset). At ss and ff power_mw and en_h_max_v are the ten-cycle run's, over its
last five reference cycles, and power_mw is printed only when ten_ok is 1.
Figures of the settling run (ss and ff): settle_locked (no cycle slip, the sampled phase error within 10 degrees
over the last 10 reference cycles, FLAG low at the end and the logic held the warm-start state),
settle_freq_err_ppm (over the last 20 reference cycles), settle_cycle_slips, settle_init_phase_deg,
settle_init_ferr_mhz (as init_ferr_mhz, over the run's 80 cycles), settle_last_max_deg. At ss and ff locked is 1
only when ten_ok and settle_locked are both 1, freq_err_ppm is the settling run's and cycle_slips the sum of both
runs'.
Figures of the model against a run: model_err_pct and model_offset_deg (the plant of model/sv from the run's own
preset, VREG and V_B at its operating point, edge by edge, and the model's error less the run's over the last five
edges) judge the whole deck at typ and the ten-cycle run at ss and ff, and settle_model_err_pct and
settle_model_offset_deg the settling run. settle_scale_p and settle_scale_i are the factors on G_P and G_I that bring
the model's sampled loop nearest the sampled errors of the whole deck at typ (41) and of the settling run at ss and
ff (81), settle_fit_rms_deg what they leave, and settle_bw_mhz and settle_pm_deg the sampled loop with those gains on
the override band at its preset.
preset_vi_v is the transistor deck's preset, settle_preset_vi_v the settling run's, band_vi_v the band decks'
crossing. Each run writes edges.csv in its folder (edge, time_s, bank, error_deg, vp_v, vi_v). stderr says which run
made which figure, lists each run's edges and prints the CPU time of each part of the bench.
"""

import bisect
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import cmlbias  # noqa: E402
import cosim  # noqa: E402
import detector  # noqa: E402
import linear_loop  # noqa: E402
import match  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
import top  # noqa: E402

F_REF = 200e6
F_TARGET = top.F_TARGET
T_REF = 1.0 / F_REF
OVERRIDE_BAND = top.OVERRIDE_BAND
TRIM = linear_loop.TRIM
SPINE_LOAD = "150f"
CLK_CFG_LOAD = "200f"
# The corners at which the bench runs the whole transistor deck; the others take the two runs.
WHOLE_CORNERS = ("typ",)
WHOLE_CYCLES = 40
# Lock and frequency of the whole deck and the settling run
FREQUENCY_CYCLES = 20
SETTLED_CYCLES = 10
SETTLED_DEG = 10.0

# The logic's first evaluation (d_cosim's output delay) and the bridge's edge.
TURN_ON = 0.2e-9

# REF
# REF starts at its mean level through the operating point and falls at t = 0, so that refbuf's coupling capacitor
# holds its running charge from the start: from 0 V it would take some 30 ns (three of its 12 ns time constants) to
# centre the edges on the trip point, and each edge's crossing would drift by tens of ps meanwhile. The first
# rising edge then comes about half a low phase later, where the capacitor's charge equals its mean.
REF_MEAN = 0.4
REF_EARLIEST = 1.2e-9
SETTLE_PRESET_DEG = 45.0
# The transistor deck starts 40 degrees from the lock point, so that the integral step over the first ten cycles
# stands clear of the pump's offset and switching charge: from 11.9 degrees at ss VI moved +0.03 mV against -0.23 mV.
TRANSISTOR_PRESET_DEG = 40.0
# REF delay for the run's preset (first rising edge of REF), from the last run of that deck at that corner; the
# transistor deck's moved by 20 degrees from the delays that gave 20 degrees there.
TRANSISTOR_REF_DELAY = {"typ": 1.2934e-9, "ss": 1.3008e-9, "ff": 1.2407e-9}
SETTLE_REF_DELAY = {"ss": 1.2200e-9, "ff": 1.3160e-9}

# TEN-CYCLE CHECKS
TEN_CYCLES = 10
TEN_LEAST_SPAN_DEG = 5.0
# Held samples are read 1 ns after their edge, inside the 5 ns hold, so that the last edge's reading falls within
# the run. The pump's output follows a new sample over some 5 ns, so VP is read at the end of each hold for the
# gain check, and the check leaves out the first edges, over which VP leaves its operating-point level.
HOLD_READ = 1e-9
PUMP_READ = 4.9e-9
PATH_SETTLE_EDGES = 3
# Power is taken over the last reference cycles of the ten, where the loop has held for longest.
POWER_CYCLES = 5
# The P and I paths against the pump and filter decks: VP's slope within 25 % of the fits, VI's step within a factor
# of two. The step from a 16 degree preset was 0.35 mV over the seven cycles judged, and the pump's output takes
# some 5 ns to follow each new sample, a share of each cycle's charge that the DC deck does not see: at typ the step
# read 0.64 and 0.80 of the fits from presets of 16 and 61 degrees (failure note 123). A factor of two still fails
# a pump at a third of its gain and an integral path of the wrong sign.
GAIN_TOLERANCE = 0.25
INTEGRAL_FACTOR = 2.0

# SETTLING ON STAND-INS
SETTLE_CYCLES = 80
SETTLE_STAND_INS = ("vco", "div2q", "div2h", "cml2cmos", "tspc2")
DIVIDER_SETTLE_NS = 2.0
DIVIDER_WINDOW_NS = 2.0
# The stand-in's frequency does not depend on the step, so the step follows vcobuf, the samplers and refbuf's edges.
# A coarser step moves every sampling edge a little later, by the same amount at every edge, which moves the lock
# point and leaves the errors. On 20 ns slices at ss, 20 ps held every sample within 0.6 mV and VP within 0.1 mV of
# 12 ps, with the sampled phase 4.33 to 4.50 deg later, at 0.76 of its iterations and 0.47 of those at 6 ps
# (failure note 122). With the maximum step binding, the truncation tolerance is left at ngspice's own 7 rather than
# d_cosim's 1.
SETTLE_STEP_PS = 20.0
SETTLE_OPTIONS = "xtrtol=7"
# The oscillator's stand-in integrates only its phase against 6.4 GHz, so that its frequency holds at any step.
STAND_IN_SUBCKT = {"vco": "vco_phase_bhv"}
STAND_IN_FILES = {"vco": "model/spice/vco_phase_bhv.spice"}
# Each run lasts its cycles from REF's first rising edge and this much more: refbuf's delay to the sampling edge
# (0.5 to 0.7 ns) and the held sample's reading 1 ns after it.
RUN_ON = 2.5e-9
# An operating-point deck runs this long and writes every node at t = 0, which the run then takes as its nodeset.
OP_STOP = 20e-12
OP_PROBES = ("set filetype=ascii", "write op.raw")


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


# Only off switches touch the holding bank's nodes, so through the operating point they float on leakage, and with
# the samplers' n switches the whole top found no operating point at typ at five VIs (failure note 246). Both banks
# of sspd and of lockdet's replica start at the re-bias level, VDD/4, where a tracking bank sits.
SAMPLER_NODES = ("va_p", "va_n", "vb_p", "vb_n", "xlockdet.ha_p", "xlockdet.ha_n", "xlockdet.hb_p", "xlockdet.hb_n")
SAMPLER_LEVEL = 0.25


def deck(corner, stand_ins, vi, ref_delay, stop, tank=None, parameters=None, probes=(),
         title="tally-lock loop, warm start", step_ps=top.STEP_PS, options="", nodeset=None):
    """The loop deck, started in the warm-start state at t = 0.

    tank is (common mode, difference) of TP and TN through the operating point, or None to leave them free; probes
    adds wrdata lines to the control block, step_ps is the largest time step, options adds to .options, and nodeset
    maps node names to a neighbouring operating point's voltages."""
    body = [
        top_netlist(stand_ins, parameters),
        cosim.logic_subckt(sim.ROOT, top.warm_ctrl(OVERRIDE_BAND, TRIM), top.warm_high(OVERRIDE_BAND, TRIM)),
        "Vvddh vddh 0 {vddh}",
        "Vvdd vdd_pin 0 {vdd}",
        "Vref ref_src ref_mean PULSE(0 0.8 %.6e 100p 100p 2.4n 5n)" % ref_delay,
        "Vref_mean ref_mean 0 PWL(0 %g 50p 0)" % REF_MEAN,
        "Rref ref_src ref 50",
        "Vrst rst_src 0 {vdd}",
        "Rrst rst_src rst_n 100",
    ]
    for name in ["rg_addr1", "rg_addr0"] + ["rg_wdata%d" % bit for bit in range(7, -1, -1)] + ["rg_we"]:
        body.append("R%s %s 0 100" % (name, name))
    body.append("Xdut vddh vdd_pin 0 ref cki_p cki_n ckq_p ckq_n rst_n lock clk_cfg rg_addr1 rg_addr0 "
                + " ".join("rg_wdata%d" % bit for bit in range(7, -1, -1)) + " rg_we "
                + " ".join("rg_rdata%d" % bit for bit in range(7, -1, -1)) + " tally_lock")
    for line in ("cki_p", "cki_n", "ckq_p", "ckq_n"):
        body.append("Cspine_%s %s 0 %s" % (line, line, SPINE_LOAD))
    body.append("Cload_clk_cfg clk_cfg 0 %s" % CLK_CFG_LOAD)
    for node in ["lock"] + ["rg_rdata%d" % bit for bit in range(8)]:
        body.append("Cload_%s %s 0 5f" % (node, node))
    # refdet's timer starts as an edge has just left it, so that REF_LOST is low through the operating point and
    # the logic's hold stays clear.
    ics = ["v(xdut.vc)=%.4f" % vi, "v(xdut.vi)=%.4f" % vi, "v(xdut.xrefdet.t)=0"]
    if tank is not None:
        common, difference = tank
        ics += ["v(xdut.tankp)=%.5f" % (common + difference / 2), "v(xdut.tankn)=%.5f" % (common - difference / 2)]
    ics += ["v(xdut.%s)=%.4f" % (node, corner.vdd * SAMPLER_LEVEL) for node in SAMPLER_NODES]
    if nodeset:
        body.append(cosim.wrap(".nodeset " + " ".join("v(%s)=%.6g" % item for item in sorted(nodeset.items()))))
    body += [
        ".ic " + " ".join(ics),
        # rshunt: 1 pA at most a node, so that the operating point converges with the comparators disabled
        ".options method=trap rshunt=1e12 abstol=1e-10 vntol=1e-5" + (" " + options if options else ""),
        ".tran %gp %.4e 0 %gp" % (step_ps, stop, step_ps),
    ]
    control = "\n".join([
        "run",
        "wrdata tank.txt v(xdut.tankp)-v(xdut.tankn) v(xdut.cks0) v(xdut.cks1) v(clk_cfg)",
        "wrdata supply.txt i(vvddh) i(vvdd) v(xdut.en_ss) v(xdut.en_h) v(lock) v(xdut.flag)",
        "wrdata control.txt v(xdut.vp) v(xdut.vi) v(xdut.vc) v(xdut.byp_h) v(xdut.vreg)",
        "wrdata codes.txt v(xdut.trim1) v(xdut.trim0) v(xdut.bank2) v(xdut.bank1) v(xdut.bank0) v(xdut.byp)",
        "wrdata bias.txt v(xdut.xlpf.vb)",
        "wrdata start.txt v(xdut.tankp) v(xdut.tankn)",
        "print mean(v(xdut.vi))",
    ] + list(probes))
    includes = [stand_in_file(name) for name in stand_ins]
    return sim.deck_text(corner, title, "\n".join(body), includes, control)


def analyse(folder, corner, ref_delay):
    """The run's waveforms, its sampling instants after REF's first rising edge, and whether the logic held the
    warm-start state over the whole run (EN_SS and BYP high from TURN_ON on, EN_H low, the bank and trim codes as
    preset)."""
    times, tank, clock0, clock1, _ = sim.read_columns(os.path.join(folder, "tank.txt"), 4)
    stimes, iddh, idd, en_ss, en_h, lock, flag = sim.read_columns(os.path.join(folder, "supply.txt"), 6)
    ctimes, vp, vi, _, _, vreg = sim.read_columns(os.path.join(folder, "control.txt"), 5)
    code_times, *codes = sim.read_columns(os.path.join(folder, "codes.txt"), 6)
    btimes, vb = sim.read_columns(os.path.join(folder, "bias.txt"), 1)
    labelled = sorted([(t, 0) for t in measure.crossings(times, clock0, corner.vdd / 2, rising=False)]
                      + [(t, 1) for t in measure.crossings(times, clock1, corner.vdd / 2, rising=False)])
    expected = [TRIM >> 1 & 1, TRIM & 1, OVERRIDE_BAND >> 2 & 1, OVERRIDE_BAND >> 1 & 1, OVERRIDE_BAND & 1, 1]
    # EN_SS and BYP rise with the logic's first evaluation; from TURN_ON on they must hold like the codes.
    codes[-1] = [level for moment, level in zip(code_times, codes[-1]) if moment >= TURN_ON]
    warm_state = (min(level for moment, level in zip(stimes, en_ss) if moment >= TURN_ON) > corner.vdd / 2
                  and max(en_h) < corner.vdd / 2
                  and all(held_at(wave, level, corner.vdd) for wave, level in zip(codes, expected)))
    return dict(times=times, rising=measure.crossings(times, tank, 0.0, rising=True),
                labelled=[(t, bank) for t, bank in labelled if t > ref_delay], stimes=stimes, iddh=iddh, idd=idd,
                en_h=en_h, lock=lock, flag=flag, warm_state=warm_state, ctimes=ctimes, vp=vp, vi=vi, vreg=vreg,
                btimes=btimes, vb=vb, vdd=corner.vdd)


def held_at(wave, level, vdd):
    """True when a logic output stays at level (0 or 1) over the whole run."""
    if level:
        return min(wave) > vdd / 2
    return max(wave) < vdd / 2


def instants(waves, count):
    """The first count sampling instants of the run, each with its bank (0 on CKS0, 1 on CKS1)."""
    chosen = waves["labelled"][:count]
    if len(chosen) < count:
        raise sim.SimulationError("only %d of %d sampling edges in the run" % (len(chosen), count))
    return chosen


def ref_delay_for(delay, preset, target):
    """REF delay that moves the first sampled phase error from preset to target (later REF: later sample), folded
    into the tank period that starts at REF_EARLIEST."""
    shift = measure.wrap_degrees(target - preset) / 360.0 / F_TARGET
    return REF_EARLIEST + (delay + shift - REF_EARLIEST) % (1.0 / F_TARGET)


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


def correction(phases, samples, pump=None, least_span=TEN_LEAST_SPAN_DEG):
    """Lock point and the pump's response from sampled phases (deg, unwrapped), held samples (V) and, if given, the
    pump's output (V) at the same edges.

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
    found = dict(gain_v_per_deg=gain, lock_point=lock_point, errors=errors)
    if pump is not None:
        found["pump_slope"] = line_fit(errors, pump)[0]
    return found


def path_gain(errors, samples, first=PATH_SETTLE_EDGES):
    """The samplers' gain (V/deg) over the edges that gain_check judges, from edge first to the last but one: the
    first samples after the operating point sit off the line that the later ones follow (failure note 178)."""
    count = len(errors) - 1
    if len(samples) != len(errors) or count - first < 4:
        raise sim.SimulationError("path_gain: %d errors and %d samples from edge %d" % (len(errors), len(samples),
                                                                                          first))
    return line_fit(errors[first:count], samples[first:count])[0]


def gain_check(errors, gain_v_per_deg, pump_output, integral, fitted, first=PATH_SETTLE_EDGES, period=T_REF):
    """The P and I paths against the pump and filter decks, from the errors (deg) at the edges, the samplers' fitted
    gain (V/deg), VP at the end of each hold (every edge but the last) and VI less VREG at each edge, all from edge
    first on.

    vp_ratio is VP's fitted slope against the error over A_s G_P R_P, and vi_ratio is VI's change to the last edge
    over G_I A_s T sum(e) / (C_I + C2), the errors summed over every edge but the last, whose sample has not acted
    yet. Both must lie within GAIN_TOLERANCE of 1: a weak pump or an integral path of the wrong sign fails."""
    if len(integral) != len(errors) or len(pump_output) not in (len(errors), len(errors) - 1):
        raise sim.SimulationError("gain_check: %d errors, %d VP and %d VI readings"
                                  % (len(errors), len(pump_output), len(integral)))
    if len(errors) - first < 4:
        raise sim.SimulationError("gain_check: %d edges from edge %d, need four" % (len(errors) - first, first))
    for name in ("g_p", "r_p", "g_i", "c_int"):
        if not fitted.get(name, 0) > 0:
            raise sim.SimulationError("gain_check: %s missing or not positive" % name)
    if gain_v_per_deg == 0:
        raise sim.SimulationError("gain_check: the samplers have no gain")
    count = len(errors) - 1
    slope = line_fit(errors[first:count], pump_output[first:count])[0]
    expected_slope = gain_v_per_deg * fitted["g_p"] * fitted["r_p"]
    expected_step = fitted["g_i"] * gain_v_per_deg * sum(errors[first:count]) * period / fitted["c_int"]
    if expected_step == 0:
        raise sim.SimulationError("gain_check: the errors sum to zero, so the integral step has no size")
    step = integral[-1] - integral[first]
    vp_ratio, vi_ratio = slope / expected_slope, step / expected_step
    good = abs(vp_ratio - 1) <= GAIN_TOLERANCE and 1 / INTEGRAL_FACTOR <= vi_ratio <= INTEGRAL_FACTOR
    return dict(vp_ratio=vp_ratio, vi_ratio=vi_ratio, ok=good, vp_slope=slope, vp_expected=expected_slope,
                vi_step=step, vi_expected=expected_step)


def model_ratios(symbols, start, count, fitted, settling=True):
    """ten_vp_ratio and ten_vi_ratio as the ten-cycle run's reading gives them on the model's own sampled loop from
    the same preset (linear_loop.trajectory's preset), with or without the pump's settling: the held samples
    against the sampled phase for the gain, VP at the end of each hold and VI at each edge."""
    if not settling:
        symbols = dict(symbols, tau_P=0.0, tau_I=0.0)
    at_edges = linear_loop.trajectory(symbols, start, count)
    late = linear_loop.trajectory(symbols, start, count, read_delay=PUMP_READ)
    phases = [row["error_deg"] for row in at_edges]
    held = [row["held_v"] for row in at_edges]
    found = correction(phases, held)
    gains = gain_check(found["errors"], path_gain(found["errors"], held), [row["vp_v"] for row in late[:-1]],
                       [row["vi_v"] for row in at_edges], fitted)
    return gains["vp_ratio"], gains["vi_ratio"]


def ten_verdict(cycles, sign, errors, flag_end, warm_state, gains_ok):
    """True when every cycle counts 32, the correction's sign is +1, no cycle slips, every error stays within a
    quarter cycle of the lock point, FLAG is low, the logic held the warm-start state and both paths' gains match
    their decks."""
    if not cycles or not errors:
        raise sim.SimulationError("ten_verdict: no cycles or no errors")
    # Beyond a quarter cycle from the lock point the samplers' slope turns, and the loop heads for a slip.
    held = max(abs(e) for e in errors) < 90.0
    return (all(round(c) == 32 for c in cycles) and sign == 1 and measure.cycle_slips(errors) == 0 and held
            and not flag_end and warm_state and gains_ok)


def oscillator_fit(band, preset):
    """vco_phase_bhv's parameters at this corner, on the override band alone (the code stays put): the gains from
    the band decks, the frequency, amplitude and tail current from the preset deck on bgr and ldo.

    The stand-in tunes on VI and VP against VREG, as the varactors do against the tank's common mode, so f_top is
    its frequency with both 1.25 V below VREG. The decks ran the tank at the loop's 3 ps step, which lowers it by
    (omega h)^2/12; the stand-in has no such warp and takes the frequencies as measured."""
    f_top = (preset["f_hz"] - band["ki_hz_per_v"] * (band["vi"] - preset["vreg"] + top.VP_QUIESCENT)
             - band["kp_hz_per_v"] * (preset["vp"] - preset["vreg"] + top.VP_QUIESCENT))
    return {"f_top": f_top, "k_i": band["ki_hz_per_v"], "k_p": band["kp_hz_per_v"],
            "amp": preset["amplitude_v"] / 2, "itail": preset["itail_ma"] * 1e-3, "f_carrier": F_TARGET}


def divider_deck(corner, band):
    """div2q at 6.4 GHz, driven as the oscillator stand-in drives it, into both spine buffers and the off div2h, the
    tails fed by bgr as in the top."""
    side = band["amplitude_v"] / 4
    body = "\n".join([
        "VS vs 0 %g" % top.VREG,
        "RS vs vreg 0.5",
        "VMQ vreg vq 0",
        "VH vddh 0 {vddh}",
        "VD vdd 0 {vdd}",
        cmlbias.bandgap("ibd", "ibi", "ibq", "ibh1"),
        "VCP sp 0 sin(%g %.4g %g)" % (top.VREG, side, F_TARGET),
        "VCN sn 0 sin(%g %.4g %g)" % (top.VREG, -side, F_TARGET),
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
        "XH1 vreg 0 tapp tapn h1p h1n enh ibh1 div2h",
        ".options method=trap",
        ".tran %gp %gn 0 %gp" % (top.STEP_PS, DIVIDER_SETTLE_NS + DIVIDER_WINDOW_NS, top.STEP_PS),
    ])
    control = "\n".join([
        "run",
        "meas tran idiv2q avg i(VMQ) from=%gn to=%gn" % (DIVIDER_SETTLE_NS, DIVIDER_SETTLE_NS + DIVIDER_WINDOW_NS),
        "print idiv2q",
    ])
    return sim.deck_text(corner, "div2q current at 6.4 GHz for its stand-in", body, control=control)


def path_gains(params):
    """G_P and G_I at the operating trim, R_P and C_I + C2 from the model's loop fits."""
    return {"g_p": params["pump_g_p_%d" % TRIM], "g_i": params["pump_g_i_%d" % TRIM], "r_p": params["lpf_r_p"],
            "c_int": params["lpf_c_i"] + params["lpf_c_2"]}


def model_edges(path):
    """A run's edges.csv as the model comparison takes them: edge, time_s, bank (0 for A) and error_deg."""
    if not os.path.isfile(path):
        raise sim.SimulationError("no edge table %s" % path)
    with open(path) as handle:
        lines = handle.read().split()
    if not lines or lines[0] != "edge,time_s,bank,error_deg,vp_v,vi_v":
        raise sim.SimulationError("%s: not an edge table" % path)
    rows = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 6 or fields[2] not in ("A", "B"):
            raise sim.SimulationError("%s: bad row %r" % (path, line))
        rows.append({"edge": int(fields[0]), "time_s": float(fields[1]), "bank": "AB".index(fields[2]),
                     "error_deg": float(fields[3])})
    return rows


def model_preset(preset, band):
    """The model's start from a run's preset: the free-running error moved from VP at VREG/2, where the run's
    figure holds it, to VP at t = 0, where the model starts; VP's bias and VREG at the run's operating point."""
    return {"error_deg": preset["error_deg"], "vp_v": preset["vp_v"], "vi_v": preset["vi_v"],
            "vb_v": preset["vb_v"], "vreg_v": preset["vreg_v"],
            "ferr_hz": preset["free_running_hz"] + band["kp_hz_per_v"] * (preset["vp_v"] - preset["vreg_v"] / 2)}


def edge_table(waves, chosen, errors, path):
    """Per-edge CSV of a run: edge, time_s, bank, error_deg, vp_v (1 ns after the edge), vi_v (at the edge)."""
    rows = []
    with open(path, "w") as handle:
        handle.write("edge,time_s,bank,error_deg,vp_v,vi_v\n")
        for index, ((moment, bank), error) in enumerate(zip(chosen, errors)):
            vp = value_at(waves["ctimes"], waves["vp"], moment + HOLD_READ)
            vi = value_at(waves["ctimes"], waves["vi"], moment)
            rows.append((moment, bank, error, vp, vi))
            handle.write("%d,%.6e,%s,%.4f,%.6f,%.6f\n" % (index, moment, "AB"[bank], error, vp, vi))
    return rows


def free_running(waves, chosen, band, preset_vi):
    """Free-running error (Hz) of the preset from the run itself: the tank's mean frequency over the run's edges, less
    K_P times VP's mean excursion from VREG/2 (where the preset deck held it) and K_I times VI's mean excursion from
    the preset, both against VREG, with the band decks' gains."""
    start, stop = chosen[0][0], chosen[-1][0]
    if not waves["rising"] or waves["rising"][0] > start or waves["rising"][-1] < stop:
        raise sim.SimulationError("free_running: the tank's crossings do not span the run's edges")
    frequency = measure.mean_frequency(waves["rising"], start, stop)
    times, vreg = waves["ctimes"], waves["vreg"]
    vreg_start = value_at(times, vreg, 0.0)
    vp_excursion = measure.average(times, [p - r / 2 for p, r in zip(waves["vp"], vreg)], start, stop)
    vi_excursion = measure.average(times, [i - r for i, r in zip(waves["vi"], vreg)], start, stop) \
        - (preset_vi - vreg_start)
    return frequency - F_TARGET - band["kp_hz_per_v"] * vp_excursion - band["ki_hz_per_v"] * vi_excursion


def preset_of(waves, errors, free_hz):
    """The figures a model comparison starts from: first error, free-running error, and VP, VI, VP's bias V_B (lpf's
    divider, with no pump current at the operating point) and VREG at t = 0."""
    return {"error_deg": errors[0], "free_running_hz": free_hz, "vp_v": value_at(waves["ctimes"], waves["vp"], 0.0),
            "vi_v": value_at(waves["ctimes"], waves["vi"], 0.0),
            "vb_v": value_at(waves["btimes"], waves["vb"], 0.0),
            "vreg_v": value_at(waves["ctimes"], waves["vreg"], 0.0)}


# The transistor deck's title and saved vectors, whatever its length.
TRANSISTOR_TITLE = "tally-lock loop on transistors, warm start"
TRANSISTOR_PROBES = ("wrdata held.txt v(xdut.va_p)-v(xdut.va_n) v(xdut.vb_p)-v(xdut.vb_n)", "rusage all")


def transistor_stop(delay, cycles):
    """The transistor deck's stop time for cycles reference cycles from REF's first rising edge at delay."""
    return delay + cycles * T_REF + RUN_ON


def transistor_run(corner, vi, tank, cycles, name, nodeset=None):
    """The transistor deck, cycles reference cycles from the first sampling edge, in the folder name."""
    delay = TRANSISTOR_REF_DELAY[corner.name]
    text = deck(corner, [], vi, delay, transistor_stop(delay, cycles), tank=tank, probes=TRANSISTOR_PROBES,
                title=TRANSISTOR_TITLE, nodeset=nodeset)
    return os.path.join(corner.folder, name), text, delay


# vcobuf starts near its bias, as in the detector decks: from zero the heat of its first pulse ended the operating
# point in NaN at ff, where gmin and source stepping then failed at three VIs of four (failure note 244).
OP_NODESET = {"xdut.xvcobuf." + node.split(".", 1)[1]: value for node, value in detector.VCOBUF_START}


def transistor_operating_point(corner, vi, tank, name):
    """The transistor deck's operating point, with the tank held as the run holds it (failure note 177) and vcobuf
    started near its bias."""
    text = deck(corner, [], vi, TRANSISTOR_REF_DELAY[corner.name], OP_STOP, tank=tank, probes=OP_PROBES,
                title="tally-lock loop, operating point", nodeset=OP_NODESET)
    return os.path.join(corner.folder, name + "_op"), text


def held_tank(preset, vreg):
    """(common mode, difference) of TP and TN through the operating point: the preset deck's swing about the tank's
    own common mode at this VREG."""
    return top.tank_common_mode(vreg, preset["itail_ma"] * 1e-3), top.tank_start(preset["amplitude_v"])


def operating_point(folder):
    """Every node voltage at t = 0 from an operating-point deck's ASCII raw file, by node name."""
    path = os.path.join(folder, "op.raw")
    if not os.path.isfile(path):
        raise sim.SimulationError("no operating point written in %s" % folder)
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [lines[start + k].split() for k in range(count)]
        values = [float(lines[values_at].split()[1])] + [float(lines[values_at + k].strip()) for k in range(1, count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise sim.SimulationError("%s: garbled raw file (%s)" % (path, error))
    if values[0] != 0.0:
        raise sim.SimulationError("%s does not start at t = 0" % path)
    point = {}
    for (_, name, kind), value in zip(names, values):
        if kind == "voltage" and name.startswith("v(") and "#" not in name:
            point[name[2:-1]] = value
    if not point:
        raise sim.SimulationError("%s holds no node voltages" % path)
    return point


def settling_run(corner, vi, parameters, stop=None, name="settle", nodeset=None):
    """SETTLE_CYCLES reference cycles with the oscillator and the dividers as stand-ins fitted at this corner; stop
    cuts the run short, for the operating-point deck."""
    delay = SETTLE_REF_DELAY[corner.name]
    probes = ["wrdata phase.txt v(xdut.xvco.phase)", "wrdata held.txt v(xdut.va_p)-v(xdut.va_n) v(xdut.vb_p)-v(xdut.vb_n)",
              "rusage all"]
    if stop is None:
        stop = delay + SETTLE_CYCLES * T_REF + RUN_ON
    else:
        probes += list(OP_PROBES)
    folder = os.path.join(corner.folder, name)
    text = deck(corner, list(SETTLE_STAND_INS), vi, delay, stop, parameters=parameters, probes=probes,
                title="tally-lock loop, settling on fitted stand-ins", step_ps=SETTLE_STEP_PS, options=SETTLE_OPTIONS,
                nodeset=nodeset)
    return folder, text, delay


# The whole deck's operating point converges only narrowly, so a deck whose operating point fails is run again with
# VI 1 mV and then 2 mV either side (0.16 and 0.31 MHz at typ), and the bench says so.
OP_RETRY_V = (0.0, 1e-3, -1e-3, 2e-3, -2e-3)


def operating_points(makers, vi):
    """Run each maker(vi) -> (folder, text) deck side by side, each retried at the next VI of OP_RETRY_V when it
    fails; a list of (vi, operating point) in the order of makers."""
    def one(make):
        for number, offset in enumerate(OP_RETRY_V):
            folder, text = make(vi + offset)
            try:
                sim.run_deck(folder, text)
                return vi + offset, operating_point(folder)
            except sim.SimulationError:
                if number + 1 == len(OP_RETRY_V):
                    raise
                # signoff voids a run whose output quotes an ngspice error, so the retry names only the folder.
                print("%s: no operating point at VI %.4f V, run again at %.4f V" % (
                    os.path.basename(folder), vi + offset, vi + OP_RETRY_V[number + 1]), file=sys.stderr)
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, makers))


# Each run finds its own operating point first. With the operating-point deck's as a .nodeset the ten-cycle run's took
# 77 s at ss against 26 s without, since the tank's .ic moves the point away from the deck's (failure note 180). A run
# whose transient operating point fails is made again with the nodeset, then with 1 and 2 mV of VI either side.
RUN_RETRIES = ((0.0, False), (0.0, True), (1e-3, False), (-1e-3, False), (2e-3, False), (-2e-3, False))
# At typ both runs' own operating point fails (in the clean-clone CI on 54939bb and by hand on 25bcf09, where the
# ten-cycle run's took 139 s and the settling run's 48 s to fail, and a nodeset of bgr's and ldo's nodes alone did
# not help), so there they take the operating-point deck's nodeset first. At ss and ff their own is found, in less
# time than with the nodeset (failure note 180).
HELD_FIRST = ("typ",)
OP_FAILURE = ("transient op failed", "initial timepoint")


def retries(corner_name):
    """RUN_RETRIES in the order tried at this corner."""
    if corner_name in HELD_FIRST:
        return ((0.0, True), (0.0, False)) + RUN_RETRIES[2:]
    return RUN_RETRIES


def start_runs(makers, corner_name=""):
    """Run each maker(offset, held) -> (folder, text, delay) side by side, made again with the next of the corner's
    retries while its operating point fails; (offset, folder, delay) of each run, in the order of makers."""
    tries = retries(corner_name)

    def one(make):
        for number, (offset, held) in enumerate(tries):
            folder, text, delay = make(offset, held)
            try:
                sim.run_deck(folder, text)
                return offset, folder, delay
            except sim.SimulationError:
                if number + 1 == len(tries) or not operating_point_failed(folder):
                    raise
                print("%s: no operating point, made again with VI %+.1f mV%s" % (
                    os.path.basename(folder), tries[number + 1][0] * 1e3,
                    " and the operating-point deck's nodeset" if tries[number + 1][1] else " and no nodeset"),
                      file=sys.stderr)
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, makers))


def operating_point_failed(folder):
    """True when the run's log says its transient operating point failed."""
    path = os.path.join(folder, "ngspice.log")
    if not os.path.isfile(path):
        raise sim.SimulationError("no ngspice log in %s" % folder)
    with open(path, errors="replace") as handle:
        log = handle.read().lower()
    return any(text in log for text in OP_FAILURE)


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


def ten_checks(corner, folder, waves, delay, band, preset_vi, fitted, flag_end, label):
    """The ten-cycle checks on a transistor run's first ten reference cycles, with FLAG's level (True when high) where
    the ten-cycle run ends: ten_ok, the ten_* figures and init_ferr_mhz, with the edges judged, their errors from the
    samplers' zero and the free-running error (Hz)."""
    htimes, held_a, held_b = sim.read_columns(os.path.join(folder, "held.txt"), 2)
    chosen = instants(waves, TEN_CYCLES + 1)
    moments = [t for t, _ in chosen]
    samples = [value_at(htimes, held_b if bank else held_a, t + HOLD_READ) for t, bank in chosen]
    cycles = tank_cycles(waves["rising"], moments)
    phases = measure.unwrap_degrees(measure.sampled_phase(waves["rising"], moments))
    pump_output = [value_at(waves["ctimes"], waves["vp"], t + PUMP_READ) for t in moments[:-1]]
    found = correction(phases, samples)
    errors = found["errors"]
    integral = [value_at(waves["ctimes"], waves["vi"], t) - value_at(waves["ctimes"], waves["vreg"], t)
                for t in moments]
    judged_gain = path_gain(errors, samples)
    gains = gain_check(errors, judged_gain, pump_output, integral, fitted)
    slips = measure.cycle_slips(errors)
    sign = 1 if gains["vp_slope"] * band["kp_hz_per_v"] < 0 else -1
    count_err = max(abs(round(c) - 32) for c in cycles)
    for index, ((moment, bank), error, cycle, phase, sample) in enumerate(
            zip(chosen, errors, cycles + [None], phases, samples)):
        print("%s: edge %2d  t = %8.3f ns  bank %s  phase %8.3f deg  error %7.3f deg  held %7.4f V  VP %.4f V  "
              "VI %.4f V  tank cycles to the next edge %s"
              % (label, index, moment * 1e9, "AB"[bank], phase, error, sample,
                 value_at(waves["ctimes"], waves["vp"], moment + HOLD_READ),
                 value_at(waves["ctimes"], waves["vi"], moment), "-" if cycle is None else "%.3f" % cycle),
              file=sys.stderr)
    free_hz = free_running(waves, chosen, band, preset_vi)
    good = ten_verdict(cycles, sign, errors, flag_end, waves["warm_state"], gains["ok"])
    print("%s: first edge at %.3f ns, lock point %.2f deg, REF delay %.1f ps gave a preset of %.1f deg, %.1f ps "
          "would give %.0f deg" % (label, moments[0] * 1e9, found["lock_point"], delay * 1e12, errors[0],
                                   ref_delay_for(delay, errors[0], TRANSISTOR_PRESET_DEG) * 1e12,
                                   TRANSISTOR_PRESET_DEG), file=sys.stderr)
    print("%s: VP slope %.4f mV/deg against A_s G_P R_P %.4f mV/deg (ratio %.3f); VI step %.3f mV against G_I A_s T "
          "sum(e) / (C_I + C2) %.3f mV (ratio %.3f); A_s %.4f V/rad over the same edges (%.4f over all); warm state "
          "held %s" % (label, gains["vp_slope"] * 1e3, gains["vp_expected"] * 1e3, gains["vp_ratio"],
                       gains["vi_step"] * 1e3, gains["vi_expected"] * 1e3, gains["vi_ratio"],
                       judged_gain * 180 / math.pi, found["gain_v_per_deg"] * 180 / math.pi, waves["warm_state"]),
          file=sys.stderr)
    figures = {
        "ten_ok": int(good),
        "ten_count": round(sum(cycles)),
        "ten_cycles": sum(cycles),
        "ten_count_err": count_err,
        "ten_correction_sign": sign,
        "ten_vp_slope_mv_per_deg": gains["vp_slope"] * 1e3,
        "ten_vp_ratio": gains["vp_ratio"],
        "ten_vi_ratio": gains["vi_ratio"],
        "ten_preset_deg": errors[0],
        "ten_final_deg": errors[-1],
        "ten_max_error_deg": max(abs(e) for e in errors),
        "ten_gain_v_per_rad": found["gain_v_per_deg"] * 180 / math.pi,
        "ten_path_gain_v_per_rad": judged_gain * 180 / math.pi,
        "ten_vi_step_mv": gains["vi_step"] * 1e3,
        "ten_cycle_slips": slips,
        "ten_flag_end": int(flag_end),
        "init_ferr_mhz": free_hz / 1e6,
    }
    return {"good": good, "slips": slips, "figures": figures, "chosen": chosen, "errors": errors,
            "lock_point": found["lock_point"], "free_hz": free_hz}


def power_over(corner, waves, window):
    """Power (W) from VDDH and VDD over a window of the run, with EN_H's highest level there."""
    power = measure.supply_power([(corner.vddh, measure.average(waves["stimes"], waves["iddh"], *window)),
                                  (corner.vdd, measure.average(waves["stimes"], waves["idd"], *window))])
    en_h = [v for t, v in zip(waves["stimes"], waves["en_h"]) if window[0] <= t <= window[1]]
    if not en_h:
        raise sim.SimulationError("no EN_H reading between %.4g and %.4g s" % window)
    return power, max(en_h)


def report_ten(corner, folder, delay, band, preset_vi, fitted):
    """The ten-cycle run's figures, with its edge table and power; returns ten_ok, its slips, the figures and the
    preset the model starts from."""
    waves = analyse(folder, corner, delay)
    checks = ten_checks(corner, folder, waves, delay, band, preset_vi, fitted, waves["flag"][-1] > corner.vdd / 2,
                        "ten-cycle run")
    moments = [t for t, _ in checks["chosen"]]
    power, en_h_max = power_over(corner, waves, (moments[-1 - POWER_CYCLES], moments[-1]))
    edge_table(waves, checks["chosen"], checks["errors"], os.path.join(folder, "edges.csv"))
    figures = dict(checks["figures"], en_h_max_v=en_h_max)
    # Power is a figure of the loop in lock only.
    if checks["good"]:
        figures["power_mw"] = power * 1e3
    else:
        print("power_mw not reported: the ten-cycle run did not hold (%.1f mW over its last %d cycles)"
              % (power * 1e3, POWER_CYCLES), file=sys.stderr)
    return checks["good"], checks["slips"], figures, preset_of(waves, checks["errors"], checks["free_hz"])


def held_lock(errors, flag_end, warm_state):
    """True when no cycle slips, every error of the last SETTLED_CYCLES lies within SETTLED_DEG of the lock point,
    FLAG is low at the end and the logic held the warm-start state."""
    if len(errors) < SETTLED_CYCLES:
        raise sim.SimulationError("held_lock: %d errors, need %d" % (len(errors), SETTLED_CYCLES))
    last = max(abs(e) for e in errors[-SETTLED_CYCLES:])
    return measure.cycle_slips(errors) == 0 and last < SETTLED_DEG and not flag_end and warm_state


def bank_alternation(errors, banks, count=SETTLED_CYCLES):
    """Banks A and B take alternate edges: bank A's mean error over the last count edges less bank B's, the f_ref/2
    pattern of the settled phase (deg)."""
    if len(errors) != len(banks) or len(errors) < count:
        raise sim.SimulationError("bank_alternation: %d errors and %d banks, need %d of each"
                                  % (len(errors), len(banks), count))
    groups = [[e for e, bank in zip(errors[-count:], banks[-count:]) if bank == side] for side in (0, 1)]
    if not all(groups):
        raise sim.SimulationError("bank_alternation: the last %d edges are not on both banks" % count)
    return sum(groups[0]) / len(groups[0]) - sum(groups[1]) / len(groups[1])


def report_settle(corner, folder, delay, band, preset_vi):
    waves = analyse(folder, corner, delay)
    ptimes, phase = sim.read_columns(os.path.join(folder, "phase.txt"), 1)
    # The stand-in's crossings come from its phase state: the coarse step would misplace them on the waveform.
    waves["rising"] = phase_crossings(ptimes, phase)
    chosen = instants(waves, SETTLE_CYCLES + 1)
    moments = [t for t, _ in chosen]
    phases = measure.sampled_phase(waves["rising"], moments)
    errors, lock_point = measure.phase_errors(phases, 5)
    slips = measure.cycle_slips(errors)
    frequency = measure.mean_frequency(waves["rising"], moments[-1 - FREQUENCY_CYCLES], moments[-1])
    flag_end = waves["flag"][-1] > corner.vdd / 2
    last = max(abs(e) for e in errors[-SETTLED_CYCLES:])
    good = held_lock(errors, flag_end, waves["warm_state"])
    rows = edge_table(waves, chosen, errors, os.path.join(folder, "edges.csv"))
    for index, (moment, bank, error, vp, vi) in enumerate(rows):
        print("settling run: edge %2d  t = %8.3f ns  bank %s  error %8.3f deg  VP %.4f V  VI %.4f V"
              % (index, moment * 1e9, "AB"[bank], error, vp, vi), file=sys.stderr)
    print("settling run: first edge at %.3f ns, lock point %.2f deg, REF delay %.1f ps gave a preset of %.1f deg, "
          "%.1f ps would give %.0f deg; warm state held %s" % (
              moments[0] * 1e9, lock_point, delay * 1e12, errors[0],
              ref_delay_for(delay, errors[0], SETTLE_PRESET_DEG) * 1e12, SETTLE_PRESET_DEG, waves["warm_state"]),
          file=sys.stderr)
    free_hz = free_running(waves, chosen, band, preset_vi)
    ppm = abs(frequency - F_TARGET) / F_TARGET * 1e6
    return good, slips, ppm, {
        "settle_locked": int(good),
        "settle_freq_err_ppm": ppm,
        "settle_cycle_slips": slips,
        "settle_init_phase_deg": errors[0],
        "settle_init_ferr_mhz": free_hz / 1e6,
        "settle_last_max_deg": last,
    }, preset_of(waves, errors, free_hz)


def whole_errors(phases, zero):
    """The whole deck's errors (deg) from the samplers' zero, and from the mean phase of the last five edges with
    that mean, from its sampled phases (deg, within [0, 360)); both unwrapped from the first edge on, the first error
    from the zero taken within half a cycle."""
    settled, settled_point = measure.phase_errors(phases, 5)
    unwrapped = measure.unwrap_degrees(phases)
    turn = unwrapped[0] - zero - measure.wrap_degrees(unwrapped[0] - zero)
    return [phase - zero - turn for phase in unwrapped], settled, settled_point


def report_whole(corner, folder, delay, band, preset_vi, fitted):
    """The whole deck's figures, its ten-cycle checks included; returns locked, the figures and the preset that the
    model starts from.

    Its edge table, the model comparison and the scale fit take the errors from the samplers' zero that the ten-cycle
    checks fit, which is the model's own zero. After 40 cycles the phase still sits some 8 degrees from it at typ,
    where the integral path has not yet taken over the free-running error from the P path, so errors from the mean
    of the last edges would hand the model a preset 8 degrees too large (failure note 236). The lock itself is judged
    as the settling run's is, on the errors from the mean phase of the last five edges."""
    waves = analyse(folder, corner, delay)
    ten_end = value_at(waves["stimes"], waves["flag"], transistor_stop(delay, TEN_CYCLES)) > corner.vdd / 2
    checks = ten_checks(corner, folder, waves, delay, band, preset_vi, fitted, ten_end, "whole deck, first ten cycles")
    chosen = instants(waves, WHOLE_CYCLES + 1)
    moments = [t for t, _ in chosen]
    errors, settled, settled_point = whole_errors(measure.sampled_phase(waves["rising"], moments),
                                                  checks["lock_point"])
    window = (moments[-1 - FREQUENCY_CYCLES], moments[-1])
    frequency = measure.mean_frequency(waves["rising"], *window)
    power, en_h_max = power_over(corner, waves, window)
    flag_end = waves["flag"][-1] > corner.vdd / 2
    held = held_lock(settled, flag_end, waves["warm_state"])
    good = held and checks["good"]
    rows = edge_table(waves, chosen, errors, os.path.join(folder, "edges.csv"))
    for index, ((moment, bank, error, vp, vi), still) in enumerate(zip(rows, settled)):
        print("whole deck: edge %2d  t = %8.3f ns  bank %s  error %8.3f deg  from the last edges %8.3f deg  VP %.4f V  "
              "VI %.4f V" % (index, moment * 1e9, "AB"[bank], error, still, vp, vi), file=sys.stderr)
    print("whole deck: samplers' zero %.2f deg, mean phase of the last five edges %.2f deg; lock held %s, ten-cycle "
          "checks %s, warm state held %s" % (checks["lock_point"], settled_point, held, checks["good"],
                                             waves["warm_state"]), file=sys.stderr)
    figures = dict(checks["figures"])
    figures.update({
        "locked": int(good),
        "freq_err_ppm": abs(frequency - F_TARGET) / F_TARGET * 1e6,
        "cycle_slips": measure.cycle_slips(settled),
        "final_error_deg": sum(errors[-5:]) / 5,
        "last_max_deg": max(abs(e) for e in settled[-SETTLED_CYCLES:]),
        "bank_alternation_deg": bank_alternation(errors, [bank for _, bank in chosen]),
        "en_h_max_v": en_h_max,
    })
    # Power is a figure of the loop in lock only.
    if good:
        figures["power_mw"] = power * 1e3
    else:
        print("power_mw not reported: the whole deck did not hold lock (%.1f mW over its last %d cycles)"
              % (power * 1e3, FREQUENCY_CYCLES), file=sys.stderr)
    return good, figures, preset_of(waves, errors, checks["free_hz"])


def cpu_of(folder):
    """ngspice's analysis time from the run's log (elapsed, the CPU time on an idle core), for the printout."""
    with open(os.path.join(folder, "ngspice.log"), errors="replace") as handle:
        found = re.findall(r"^\s*Total analysis time \(seconds\)\s*=\s*(" + sim.NUMBER + ")", handle.read(), re.M)
    if not found:
        raise sim.SimulationError("no analysis time in %s" % folder)
    return float(found[-1])


def spent(part, since):
    """Print the CPU seconds of one part of the bench (this process and its simulations) since since; the time now."""
    now = sim.cpu_seconds()
    print("CPU: %s %.0f s" % (part, now - since), file=sys.stderr)
    return now


def loop_plant(corner):
    """The band decks' crossing and gains, the preset deck on bgr and ldo, and the model's loop fits at its
    operating point: (band, preset, fitted parameters, the P and I paths' gains)."""
    band = top.vi_for_frequency(corner, OVERRIDE_BAND, F_TARGET)
    print("band decks: VI = %.4f V on band %d, K_I = %.1f MHz/V, K_P = %.1f MHz/V"
          % (band["vi"], OVERRIDE_BAND, band["ki_hz_per_v"] / 1e6, band["kp_hz_per_v"] / 1e6), file=sys.stderr)
    preset = top.regulated_preset(corner, band)
    print("preset deck on bgr and ldo: %.3f MHz at VI %.4f V, VREG %.4f V, VP %.4f V, %.3f V pp, %.3f mA; "
          "preset VI = %.4f V" % (preset["f_hz"] / 1e6, band["vi"], preset["vreg"], preset["vp"],
                                  preset["amplitude_v"], preset["itail_ma"], preset["vi"]), file=sys.stderr)
    params = match.fit_params(corner, OVERRIDE_BAND, preset,
                              {"osc_k_p": band["kp_hz_per_v"], "osc_k_i": band["ki_hz_per_v"]})
    fitted = path_gains(params)
    print("pump and filter decks: G_P %.2f uA/V, G_I %.2f uA/V at trim %d, R_P %.2f kohm, C_I + C2 %.2f pF"
          % (fitted["g_p"] * 1e6, fitted["g_i"] * 1e6, TRIM, fitted["r_p"] / 1e3, fitted["c_int"] * 1e12),
          file=sys.stderr)
    return band, preset, params, fitted


def report_model_ratios(params, fitted, ten_preset, figures, band, label):
    """ten_model_vp_ratio and ten_model_vi_ratio: the ten-cycle checks' ratios read the same way on the model's plant
    from the checks' preset, with the pump's settling and without, which shows the shortfall that the settling
    explains and what is left to the DC fits."""
    symbols = linear_loop.gains(params)
    start = match.trajectory_preset(model_preset(ten_preset, band))
    vp_ratio, vi_ratio = model_ratios(symbols, start, TEN_CYCLES + 1, fitted)
    vp_still, vi_still = model_ratios(symbols, start, TEN_CYCLES + 1, fitted, settling=False)
    print("%s: the model's plant from its preset reads VP %.3f and VI %.3f of the fits with the pump's settling, "
          "%.3f and %.3f without; the run %.3f and %.3f" % (label, vp_ratio, vi_ratio, vp_still, vi_still,
                                                            figures["ten_vp_ratio"], figures["ten_vi_ratio"]),
          file=sys.stderr)
    sim.report("ten_model_vp_ratio", vp_ratio)
    sim.report("ten_model_vi_ratio", vi_ratio)


def report_loop_gains(label, edges, preset, params, band):
    """The model's plant with a scale factor on each path, fitted to a run's sampled errors, and the sampled loop
    that the fitted gains give on the loop's band at its preset (row settle_bw)."""
    fit = match.fit_scales(model_edges(edges), model_preset(preset, band), params)
    identified = linear_loop.figures(fit["symbols"])
    print("%s: its errors give G_P x %.3f and G_I x %.3f of the fits (rms %.2f deg left), so bw %.3f MHz, pm %.2f "
          "deg, fc %.3f MHz" % (label, fit["scale_p"], fit["scale_i"], fit["rms_deg"], identified["bw_hz"] / 1e6,
                                identified["pm_deg"], identified["fc_hz"] / 1e6), file=sys.stderr)
    sim.report("settle_scale_p", fit["scale_p"])
    sim.report("settle_scale_i", fit["scale_i"])
    sim.report("settle_fit_rms_deg", fit["rms_deg"])
    sim.report("settle_bw_mhz", identified["bw_hz"] / 1e6)
    sim.report("settle_pm_deg", identified["pm_deg"])


def whole_run(corner):
    """The whole 40-cycle transistor deck: loop_lock_typ, loop_lock, loop_freq, loop_slips, power, model_match,
    loop_init_ferr and settle_bw, and the ten-cycle checks on its first ten cycles."""
    started = before = sim.cpu_seconds()
    band, preset, params, fitted = loop_plant(corner)
    before = spent("band, preset and loop fit decks", before)

    (vi, point), = operating_points([
        lambda v: transistor_operating_point(corner, v, held_tank(preset, preset["vreg"]), "whole")], preset["vi"])
    tank = held_tank(preset, point["xdut.vreg"])
    print("operating point: tank common mode %.4f V, start %.2f mV across it" % (tank[0], tank[1] * 1e3),
          file=sys.stderr)
    before = spent("operating-point deck", before)

    (offset, folder, delay), = start_runs([lambda offset, held: transistor_run(
        corner, vi + offset, tank, WHOLE_CYCLES, "whole", nodeset=point if held else None)], corner.name)
    vi += offset
    before = spent("whole deck", before)
    print("whole deck: %.0f s of ngspice's analysis time (elapsed)" % cpu_of(folder), file=sys.stderr)
    sim.report("preset_vi_v", vi)
    sim.report("band_vi_v", band["vi"])

    good, figures, whole_preset = report_whole(corner, folder, delay, band, vi, fitted)
    for name, value in figures.items():
        sim.report(name, value)
    print("every figure: the whole deck at %s, every block on transistors (schematic), logic through d_cosim; ten_* "
          "and init_ferr_mhz from its first ten reference cycles, the rest from all 40" % corner.name,
          file=sys.stderr)
    print("whole deck preset: %s" % ", ".join("%s = %.6g" % item for item in sorted(whole_preset.items())),
          file=sys.stderr)

    # MODEL AGAINST THE RUN
    report_model_ratios(params, fitted, whole_preset, figures, band, "whole deck, first ten cycles")
    edges = os.path.join(folder, "edges.csv")
    pct, offset_deg, _ = match.compare(os.path.join(corner.folder, "match_whole"), "whole deck",
                                       model_edges(edges), model_preset(whole_preset, band), params)
    sim.report("model_err_pct", pct)
    sim.report("model_offset_deg", offset_deg)
    report_loop_gains("whole deck", edges, whole_preset, params, band)
    spent("model runs and the scale fit", before)
    spent("the bench", started)


def two_runs(corner):
    """loop_lock, loop_freq, loop_slips and settle_bw from the ten-cycle and settling runs side by side."""
    started = before = sim.cpu_seconds()
    band, preset, params, fitted = loop_plant(corner)
    before = spent("band, preset and loop fit decks", before)
    divider = sim.run_deck(os.path.join(corner.folder, "divider"), divider_deck(corner, band))
    divider_current = sim.need(divider, "idiv2q", "in the div2q deck")
    if divider_current <= 0.0:
        raise sim.SimulationError("div2q draws %.4g A from VREG: a probe or a sign is wrong" % divider_current)
    parameters = {"vco": oscillator_fit(band, preset), "div2q": {"iq": divider_current}}
    for block in ("vco", "div2q"):
        print("settling run: %s stand-in fitted at %s: %s" % (block, corner.name, ", ".join(
            "%s = %.6g" % item for item in sorted(parameters[block].items()))), file=sys.stderr)
    before = spent("divider deck", before)

    # OPERATING POINTS
    # The settling run's stand-in draws its tail current from t = 0, so VREG there sits at the deck's operating
    # point, a few mV from the preset deck's once its tank runs; the stand-in tunes on VI against VREG, so VI moves
    # with the difference. The ten-cycle run starts as the whole deck does.
    (ten_vi, ten_point), (op_vi, settle_point) = operating_points([
        lambda vi: transistor_operating_point(corner, vi, held_tank(preset, preset["vreg"]), "ten"),
        lambda vi: settling_run(corner, vi, parameters, stop=OP_STOP, name="settle_op")[:2]], preset["vi"])
    settle_vreg = settle_point["xdut.vreg"]
    settle_vi = op_vi + settle_vreg - preset["vreg"]
    settle_point["xdut.vc"] = settle_point["xdut.vi"] = settle_vi
    tank = held_tank(preset, ten_point["xdut.vreg"])
    print("operating points: tank common mode %.4f V, start %.2f mV across it; settling run VREG %.4f V, "
          "preset VI = %.4f V" % (tank[0], tank[1] * 1e3, settle_vreg, settle_vi), file=sys.stderr)
    before = spent("operating-point decks, side by side", before)

    # The two runs side by side: each is one ngspice on one thread.
    (ten_offset, ten_folder, ten_delay), (settle_offset, settle_folder, settle_delay) = start_runs([
        lambda offset, held: transistor_run(corner, ten_vi + offset, tank, TEN_CYCLES, "ten",
                                            nodeset=ten_point if held else None),
        lambda offset, held: settling_run(corner, settle_vi + offset, parameters,
                                          nodeset=settle_point if held else None)], corner.name)
    ten_vi += ten_offset
    settle_vi += settle_offset
    before = spent("ten-cycle and settling runs, side by side", before)
    print("ten-cycle run: %.0f s, settling run: %.0f s of ngspice's analysis time (elapsed)"
          % (cpu_of(ten_folder), cpu_of(settle_folder)), file=sys.stderr)
    sim.report("preset_vi_v", ten_vi)
    sim.report("settle_preset_vi_v", settle_vi)
    sim.report("band_vi_v", band["vi"])

    ten_good, ten_slips, ten_figures, ten_preset = report_ten(corner, ten_folder, ten_delay, band, ten_vi, fitted)
    settle_good, settle_slips, ppm, settle_figures, settle_preset = report_settle(corner, settle_folder,
                                                                                 settle_delay, band, settle_vi)
    for name, value in list(ten_figures.items()) + list(settle_figures.items()):
        sim.report(name, value)
    print("figures ten_*, power_mw, init_ferr_mhz, en_h_max_v: ten-cycle run, every block on transistors "
          "(schematic), logic through d_cosim; settle_*: settling run, vco, div2q, div2h, cml2cmos and tspc2 as "
          "stand-ins fitted at %s" % corner.name, file=sys.stderr)
    print("locked: both runs; freq_err_ppm: settling run; cycle_slips: both runs", file=sys.stderr)
    sim.report("locked", int(ten_good and settle_good))
    sim.report("freq_err_ppm", ppm)
    sim.report("cycle_slips", ten_slips + settle_slips)
    for name, figures in (("ten-cycle run", ten_preset), ("settling run", settle_preset)):
        print("%s preset: %s" % (name, ", ".join("%s = %.6g" % item for item in sorted(figures.items()))),
              file=sys.stderr)

    # MODEL AGAINST THE RUNS
    # model_err_pct judges the ten-cycle run, every block on transistors; the settling run's figure is printed.
    report_model_ratios(params, fitted, ten_preset, ten_figures, band, "ten-cycle run")
    for prefix, label, folder, figures in (("", "ten-cycle run", ten_folder, ten_preset),
                                           ("settle_", "settling run", settle_folder, settle_preset)):
        pct, offset, _ = match.compare(os.path.join(corner.folder, "match_" + os.path.basename(folder)), label,
                                       model_edges(os.path.join(folder, "edges.csv")), model_preset(figures, band),
                                       params)
        sim.report(prefix + "model_err_pct", pct)
        sim.report(prefix + "model_offset_deg", offset)
    report_loop_gains("settling run", os.path.join(settle_folder, "edges.csv"), settle_preset, params, band)
    spent("model runs and the scale fit", before)
    spent("the bench", started)


def run():
    corner = sim.Corner()
    if corner.name in WHOLE_CORNERS:
        whole_run(corner)
    else:
        two_runs(corner)


if __name__ == "__main__":
    sim.main(run)
