"""Loop bench: the whole tally_lock on transistors, the logic co-simulated through d_cosim, warm start.

Every analog block is its transistor netlist from analog/ (the coil is its pi model); only the logic is a
d_cosim instance. With --stand-ins NAME,.. (development only, never in sign-off) the named blocks are the
behavioural stand-ins of model/spice/ instead.

Drive: REF is a 0.8 V pp 200 MHz trapezoid with 100 ps edges from a 50 ohm source, delayed to preset the phase
error; VDDH and VDD from the corner's supplies; RST_N and the register port from 100 ohm sources whose edges fall
midway between the logic clock's edges. Load: 150 fF on each of the four spine lines, 5 fF on each logic output.

Sequence: the register port writes CTRL with the override band, and one logic cycle later with warm start and
enable, so that the bank settles for two logic cycles (20 ns, some 14 time constants of its largest bit) before the
loop closes; EN_SS rises at the sixth edge of the logic clock, about 61 ns into the run. VC and VI start (.ic) at the
VI that gives 6.4 GHz on that band, measured at this corner by the vco bench's runs with the tank's real loads; the
run lasts 40 reference cycles from EN_SS rising. The REF delay presets a phase error of about 45 degrees (41 in the
last whole run at typ, at 539.9 ps, the nearest delay tried whose deck runs through); the run prints the preset it
got (init_phase_deg).

The tank starts from the balanced operating point, kicked by a 200 uA, 50 ps current pulse across it from the bench,
as in the vco bench. An .ic of the tank nodes would hold them off the coil's own common mode (the pair's current in
its 1.5 ohm halves), feed VREG through the operating point and ring the regulator when released (failure note 07).
The whole deck converges only narrowly: for a few single settings (REF delay 541.6 ps, or 543.6 ps with the earlier
R_P) it stops on its time step at the eleventh REF edge, 50 ns in, where neighbouring decks run on; the cause is not
isolated (failure note 08). signoff voids a run whose output names any ngspice error, so the bench does not retry: a
deck that stops fails the bench at once.

Figures: locked (1 when there is no cycle slip, the sampled phase error stays within 10 degrees over the last 10
reference cycles and LOCK is high at the end with FLAG low), freq_err_ppm (mean frequency over the last 20 reference
cycles from 6.4 GHz), cycle_slips, power_mw (VDDH and VDD over the last 20 cycles, helper off; printed only for a run
that locked), init_ferr_mhz (free-running error over the 1.5 reference cycles before EN_SS), init_phase_deg (first
sampled phase error after EN_SS), preset_vi_v (the VI the run started from), en_h_max_v (EN_H over the power
window), bank_alternation_deg (mean sampled phase error on bank A's edges less bank B's, last 10 edges). The sampled
phase error at every reference edge goes to stderr and loop_phase.csv.
"""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import cosim  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
import vco  # noqa: E402

F_REF = 200e6
F_TARGET = 6.4e9
T_REF = 1.0 / F_REF
CYCLES = 40
OVERRIDE_BAND = 3
# Pump trim code 3 (x1.5): with the measured A_s of 0.19 V/rad at typ it puts the crossover near 4 MHz.
TRIM = 3
PRESET_DEG = 45.0
# REF delay giving the preset error: 41 degrees in the last whole run at typ (541.6 ps, nearer 45, stops; note 08).
REF_DELAY = 0.5399e-9
# Logic cycles between the override write and the enable: the bank settles with the loop still open.
BANK_SETTLE_CYCLES = 1
# Time from REF's first edge to EN_SS: reset synchroniser, the two register writes, LDO, LOCKED (six logic edges).
PRE_PHASE = 62e-9
SPINE_LOAD = "150f"
STAND_IN_BLOCKS = ("bgr", "ldo", "vco", "vcobuf", "div2q", "spinebuf", "div2h", "cml2cmos", "tspc2",
                   "refbuf", "refdet", "sspd", "lockdet", "gmpump", "lpf", "pfd", "fllpump", "vimon", "lvlup")


def top_netlist(stand_ins):
    """tally_lock (and tspcdiv4) text with the named blocks swapped for their stand-ins."""
    texts = []
    for name in ("tspcdiv4", "tally_lock"):
        with open(os.path.join(sim.ROOT, "analog", name + ".spice")) as handle:
            text = handle.read()
        for block in stand_ins:
            text = re.sub(r"^(X\S+\s.*\s)%s\s*$" % block, r"\g<1>%s_bhv" % block, text, flags=re.M)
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


def deck(corner, stand_ins, vi, ref_delay, stop):
    writes = warm_start_writes(OVERRIDE_BAND, TRIM)
    # Writes start after the reset synchroniser, at a REF falling edge: midway between the logic clock's edges.
    first_write = ref_delay + 5 * T_REF + T_REF / 2
    body = [
        top_netlist(stand_ins),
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
        ".options method=trap rshunt=1e12 abstol=1e-10 vntol=1e-5",
        ".tran %gp %.4e 0 %gp" % (vco.STEP_PS, stop, vco.STEP_PS),
    ]
    control = "\n".join([
        "run",
        "wrdata tank.txt v(xdut.tankp)-v(xdut.tankn) v(clk_cfg) v(xdut.cks1)",
        "wrdata supply.txt i(vvddh) i(vvdd) v(xdut.en_ss) v(xdut.en_h) v(lock) v(xdut.flag)",
        "wrdata control.txt v(xdut.vp) v(xdut.vi) v(xdut.vc) v(xdut.byp_h) v(xdut.vreg)",
        "print mean(v(xdut.vi))",
    ])
    includes = ["model/spice/%s_bhv.spice" % name for name in stand_ins]
    return sim.deck_text(corner, "tally-lock loop, warm start", "\n".join(body), includes, control)


def sampling_instants(clock0, clock1, times, vdd):
    """Falling edges of both sampling phases, merged in time order."""
    edges = measure.crossings(times, clock0, vdd / 2, rising=False)
    edges += measure.crossings(times, clock1, vdd / 2, rising=False)
    return sorted(edges)


def analyse(folder, corner):
    times, tank, clock0, clock1 = sim.read_columns(os.path.join(folder, "tank.txt"), 3)
    stimes, iddh, idd, en_ss, en_h, lock, flag = sim.read_columns(os.path.join(folder, "supply.txt"), 6)
    rising = measure.crossings(times, tank, 0.0, rising=True)
    instants = sampling_instants(clock0, clock1, times, corner.vdd)
    enable = measure.crossings(stimes, en_ss, corner.vdd / 2, rising=True)
    return dict(times=times, rising=rising, instants=instants, enable=enable, stimes=stimes, iddh=iddh,
                idd=idd, en_h=en_h, lock=lock, flag=flag)


def ref_delay_for(delay, preset):
    """REF delay that moves the first sampled phase error from preset to PRESET_DEG (later REF: later sample)."""
    shift = measure.wrap_degrees(PRESET_DEG - preset) / 360.0 / F_TARGET
    return (delay + shift) % T_REF


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stand-ins", default="")
    options = parser.parse_args()
    stand_ins = [name for name in options.stand_ins.split(",") if name]
    unknown = [name for name in stand_ins if name not in STAND_IN_BLOCKS]
    if unknown:
        raise sim.SimulationError("no stand-in for %s" % ", ".join(unknown))
    corner = sim.Corner()
    if corner.name != "typ":
        raise sim.SimulationError(
            "at %s the whole deck would take over 30 minutes; the two runs that replace it there (settling on "
            "fitted stand-ins, ten cycles on transistors) are not built yet, so loop_lock, loop_freq and "
            "loop_slips stay pending at this corner" % corner.name)
    cosim.build(sim.ROOT)

    if "vco" in stand_ins:
        # The stand-in holds 6.4 GHz at VI = 1.25 V on band 3; the trapezoidal step lowers a simulated
        # oscillator by (omega h)^2/12, which VI makes up.
        k_i = 110e6
        warp = (2 * math.pi * F_TARGET * vco.STEP_PS * 1e-12) ** 2 / 12
        vi = 1.25 + F_TARGET * warp / k_i
    else:
        band = vco.vi_for_frequency(corner, OVERRIDE_BAND, F_TARGET)
        vi, k_i = band["vi"], band["ki_hz_per_v"]
    print("preset VI = %.4f V on band %d from the band sweep, K_I = %.1f MHz/V"
          % (vi, OVERRIDE_BAND, k_i / 1e6), file=sys.stderr)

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
    lock_end = waves["lock"][-1] > corner.vdd / 2
    flag_end = waves["flag"][-1] > corner.vdd / 2
    settled = max(abs(e) for e in errors[-10:]) < 10.0
    locked = int(slips == 0 and settled and lock_end and not flag_end)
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
