"""Regulator bench: bgr and ldo on transistors, from the corner's 3.3 V input.

Blocks: bgr and ldo are the transistor cells. Stand-ins: the VREG load is a 17 mA current source in parallel with
20 pF (the blocks' own decoupling); the real blocks load VREG in the ripple bench. Each bias output of bgr goes into
a 0.9 V source, the middle of the users' 0.4-1.8 V diode range. EN of both blocks is tied to VDD. The input is an
ideal source at the corner's VDDH with 0.5 ohm of supply wiring in series, so the pins sit 8.5 mV lower at 17 mA;
there is no clock. The start-up to power good is the ldostart bench's own deck (bench/ldostart.sp).

Figures (all from the schematic):
  vbg_v                  bandgap output, V
  ib_ua                  IB0 into 0.9 V, uA
  vreg_v                 VREG at 17 mA, V
  vreg_min_v             lowest VREG over 0, 17 and 20 mA, V
  vreg_max_v             highest VREG over 0, 17 and 20 mA, V
  iq_ma                  ldo input current at no load (divider included, bgr excluded), mA
  sat_margin_v           Vsd - Vdsat of the pass device at 3.110 V in, 2.55 V out, 17 mA, V
  psrr_1m_db             rejection of VDDH ripple at VREG at 1 MHz, dB (positive is rejection)
  psrr_10m_db            the same at 10 MHz, dB
  psrr_50m_db            the same at 50 MHz, dB
  pm_0ma_deg             loop phase margin at no load, deg
  pm_20ma_deg            loop phase margin at 20 mA, deg
  pm_deg                 the lower of the two, deg
  ugf_0ma_mhz            loop crossing at no load, MHz
  ugf_20ma_mhz           loop crossing at 20 mA, MHz
  loop_1m_20ma_db        loop gain at 1 MHz and 20 mA, dB
  amp_gain_0ma_db        error amplifier's low-frequency gain, feedback gate to pass gate, at no load, dB
  amp_gain_20ma_db       the same at 20 mA, dB
  pass_gds_ms            pass device's output conductance at the PSRR operating point, mS
  pass_gm_ms             its transconductance there, mS
  ripple_current_1m_ms   ripple current into VREG held by 1 F, per volt of input ripple, at 1 MHz, mS
  ripple_current_10m_ms  the same at 10 MHz, mS
  out_admittance_1m_ms   output admittance with a quiet input at 1 MHz, mS
  out_admittance_10m_ms  the same at 10 MHz, mS

The saturation margin takes Vsd and Vdsat (PSP's vds and vdss) from the pass device's operating point. The output
is brought to 2.55 V by forcing the ldo's VBG input: the deck measures VREG/VBG and sets the input to 2.55 V over
that ratio, twice. The PSRR runs at the corner's input less the 25 mV ripple trough (3.110 V at ss), with the ripple
on the input of both bgr and ldo. The loop is broken at the gate of the error amplifier's feedback input in a copy of
the ldo subcircuit made by this script (1 GH from the divider to the gate, 1 F from the test source); the block file
itself is unchanged. The rejection is split at the PSRR operating point into the ripple current N that the regulator
drives into a held output and its output admittance Y, so that PSRR = |Y / N|. The bench stops when the split and the
PSRR deck disagree by more than SPLIT_TOLERANCE_DB.
"""

import math
import os
import re

import ldo_decks
import sim

LOAD_A = ldo_decks.LOAD_A
TROUGH_V = ldo_decks.TROUGH_V
SAT_VIN_V = 3.110
SAT_VOUT_V = 2.55
SPLIT_TOLERANCE_DB = 1.0
SPLIT_TONES = (("1m", "1meg"), ("10m", "10meg"))


def open_loop_copy(netlist_path):
    """The ldo subcircuit with the feedback input's gate on a new port FBX, and FB brought out."""
    with open(netlist_path) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+ldo\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not match:
        raise sim.SimulationError("no ldo subcircuit in %s" % netlist_path)
    ports, body = match.group(1).split(), match.group(2)
    lines, found = [], 0
    for line in body.split("\n"):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5].lower() == "sg13_hv_pmos" and words[2] == "FB":
            words[2] = "FBX"
            line = " ".join(words)
            found += 1
        lines.append(line)
    if found != 1:
        raise sim.SimulationError("expected one PMOS gate on FB in ldo, found %d" % found)
    return ".subckt ldo_open %s FBX FB\n%s\n.ends ldo_open\n" % (" ".join(ports), "\n".join(lines))


def sat_deck(corner):
    body = "\n".join([ldo_decks.supplies(corner, SAT_VIN_V), "VF VBGIN 0 DC 1.2",
                      "XL VDDH VDD 0 VBGIN VDD VREG PG ldo", ldo_decks.load(LOAD_A)])
    control = """
op
let ratio = v(vreg) / v(vbgin)
alter VF dc = %(vout)g / ratio
op
let ratio = v(vreg) / v(vbgin)
alter VF dc = %(vout)g / ratio
op
echo "vout = $&v(vreg)"
echo "vin = $&v(vddh)"
echo "vds = $&@n.xl.xmp.nsg13_hv_pmos[vds]"
echo "vdss = $&@n.xl.xmp.nsg13_hv_pmos[vdss]"
echo "ids = $&@n.xl.xmp.nsg13_hv_pmos[ids]"
""" % {"vout": SAT_VOUT_V}
    return sim.deck_text(corner, "ldo bench: pass device saturation at the trough", body, control=control)


def held_deck(corner):
    body = "\n".join([ldo_decks.supplies(corner, corner.vddh - TROUGH_V, ac=True), ldo_decks.bandgap(),
                      "XL VDDH VDD 0 VBG VDD VREG PG ldo", ldo_decks.load(LOAD_A), "VHOLD VREG HOLD 0",
                      "CHOLD HOLD 0 1"])
    control = """
op
echo "gds = $&@n.xl.xmp.nsg13_hv_pmos[gds]"
echo "gm = $&@n.xl.xmp.nsg13_hv_pmos[gm]"
ac dec 20 10k 100meg
let held = mag(i(VHOLD) / v(vddh))
""" + "\n".join("meas ac n%s find held at=%s" % tone for tone in SPLIT_TONES)
    return sim.deck_text(corner, "ldo bench: ripple current into a held output", body, control=control)


def admittance_deck(corner):
    body = "\n".join([ldo_decks.supplies(corner, corner.vddh - TROUGH_V), ldo_decks.bandgap(),
                      "XL VDDH VDD 0 VBG VDD VREG PG ldo", ldo_decks.load(LOAD_A), "IY 0 VREG DC 0 AC 1"])
    control = """
op
ac dec 20 10k 100meg
let admittance = 1 / mag(v(vreg))
""" + "\n".join("meas ac y%s find admittance at=%s" % tone for tone in SPLIT_TONES)
    return sim.deck_text(corner, "ldo bench: output admittance with a quiet input", body, control=control)


def rejection_split(psrr, held, driven):
    """Ripple current N into the held output and output admittance Y at each split tone, in S.

    |Y / N| must agree with the PSRR deck at the same tone, to catch a held or driven deck that measures something
    else."""
    split = {}
    for label, _ in SPLIT_TONES:
        current = sim.need(held, "n" + label, "(held)")
        admittance = sim.need(driven, "y" + label, "(admittance)")
        if current <= 0 or admittance <= 0:
            raise sim.SimulationError("split at %s: N %g S, Y %g S" % (label, current, admittance))
        rejection = -sim.need(psrr, "g" + label, "(psrr)")
        parts = 20 * math.log10(admittance / current)
        if abs(parts - rejection) > SPLIT_TOLERANCE_DB:
            raise sim.SimulationError("split at %s gives %.2f dB against %.2f dB from the PSRR deck"
                                      % (label, parts, rejection))
        split[label] = (current, admittance)
    return split


def loop_deck(corner, netlist_path, current):
    body = "\n".join([open_loop_copy(netlist_path), ldo_decks.supplies(corner, corner.vddh), ldo_decks.bandgap(),
                      "XL VDDH VDD 0 VBG VDD VREG PG FBX FB ldo_open",
                      "LB FB FBX 1G", "CB FBX INJ 1", "VT INJ 0 DC 0 AC 1", ldo_decks.load(current)])
    control = """
op
ac dec 40 0.01 1g
let loop = -v(fb) / v(fbx)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
let amp_db = db(v(xl.gate) / v(fbx))
meas ac dc_deg find loop_deg at=0.01
meas ac amp_gain find amp_db at=0.01
meas ac loop_1m find loop_db at=1meg
meas ac ugf when loop_db=0 fall=1
meas ac cross_deg find loop_deg when loop_db=0 fall=1
"""
    return sim.deck_text(corner, "ldo bench: loop gain, broken at the feedback gate", body, control=control)


def main():
    corner = sim.Corner()
    folder = corner.folder
    jobs = [(os.path.join(folder, "dc"), ldo_decks.dc_deck(corner)),
            (os.path.join(folder, "sat"), sat_deck(corner)),
            (os.path.join(folder, "psrr"), ldo_decks.psrr_deck(corner)),
            (os.path.join(folder, "held"), held_deck(corner)),
            (os.path.join(folder, "admittance"), admittance_deck(corner)),
            (os.path.join(folder, "loop0"), loop_deck(corner, corner.netlist, 0.0)),
            (os.path.join(folder, "loop20"), loop_deck(corner, corner.netlist, 0.020))]
    dc, sat, psrr, held, driven, loop0, loop20 = sim.run_decks(jobs)

    vreg = [sim.need(dc, "vreg_%d" % k, "(dc)") for k in range(3)]
    sim.report("vbg_v", sim.need(dc, "vbg", "(dc)"))
    sim.report("ib_ua", 1e6 * sim.need(dc, "ib0", "(dc)"))
    sim.report("vreg_v", vreg[1])
    sim.report("vreg_min_v", min(vreg))
    sim.report("vreg_max_v", max(vreg))

    sim.report("iq_ma", 1e3 * sim.need(dc, "iq_0", "(dc)"))

    vout = sim.need(sat, "vout", "(sat)")
    if abs(vout - SAT_VOUT_V) > 2e-3:
        raise sim.SimulationError("saturation run reached %.4f V, not %.2f V" % (vout, SAT_VOUT_V))
    margin = abs(sim.need(sat, "vds", "(sat)")) - abs(sim.need(sat, "vdss", "(sat)"))
    sim.report("sat_margin_v", margin)

    for name, key in (("psrr_1m_db", "g1m"), ("psrr_10m_db", "g10m"), ("psrr_50m_db", "g50m")):
        sim.report(name, -sim.need(psrr, key, "(psrr)"))

    margins = []
    for label, run in (("0ma", loop0), ("20ma", loop20)):
        start_deg = sim.need(run, "dc_deg", "(loop %s)" % label)
        # Negative feedback starts near 0 deg and falls; positive feedback would start near +-180 deg.
        if not -60 < start_deg < 10:
            raise sim.SimulationError("loop %s starts at %.1f deg: the feedback sign is wrong" % (label, start_deg))
        margins.append(180 + sim.need(run, "cross_deg", "(loop %s)" % label))
        sim.report("pm_%s_deg" % label, margins[-1])
    sim.report("pm_deg", min(margins))
    sim.report("ugf_0ma_mhz", 1e-6 * sim.need(loop0, "ugf", "(loop 0ma)"))
    sim.report("ugf_20ma_mhz", 1e-6 * sim.need(loop20, "ugf", "(loop 20ma)"))
    sim.report("loop_1m_20ma_db", sim.need(loop20, "loop_1m", "(loop 20ma)"))
    sim.report("amp_gain_0ma_db", sim.need(loop0, "amp_gain", "(loop 0ma)"))
    sim.report("amp_gain_20ma_db", sim.need(loop20, "amp_gain", "(loop 20ma)"))

    sim.report("pass_gds_ms", 1e3 * sim.need(held, "gds", "(held)"))
    sim.report("pass_gm_ms", 1e3 * sim.need(held, "gm", "(held)"))
    split = rejection_split(psrr, held, driven)
    for label, _ in SPLIT_TONES:
        sim.report("ripple_current_%s_ms" % label, 1e3 * split[label][0])
    for label, _ in SPLIT_TONES:
        sim.report("out_admittance_%s_ms" % label, 1e3 * split[label][1])


if __name__ == "__main__":
    sim.main(main)
