"""The regulator's decks that the ldo, pump and model benches write: bgr and ldo on transistors from the corner's
3.3 V input, VREG over its load and its rejection of input ripple, and the ldostart bench's start-up to power good."""

import os

import sim

START_DECK = os.path.join("bench", "ldostart.sp")

LOAD_A = 0.017
TROUGH_V = 0.025
BIAS_NODE_V = 0.9


def supplies(corner, vddh, ac=False):
    ripple = " AC 1" if ac else ""
    return "\n".join([
        "VH VDDH_S 0 DC %g%s" % (vddh, ripple),
        "RH VDDH_S VDDH 0.5",
        "VD VDD 0 DC %g" % corner.vdd,
        # 1 pA at most a node gives the first iteration a conductance everywhere, as in the vco and loop decks
        ".options rshunt=1e12",
    ])


def bandgap():
    outputs = "\n".join("VB%d IB%d 0 %g" % (k, k, BIAS_NODE_V) for k in range(8))
    return "VAB VDDH VDDH_B 0\nXB VDDH_B 0 VDD VBG IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 bgr\n" + outputs


def load(current):
    return "IL VREG 0 DC %g\nCL VREG 0 20p" % current


def dc_deck(corner):
    body = "\n".join([supplies(corner, corner.vddh), bandgap(),
                      "XL VDDH VDD 0 VBG VDD VREG PG ldo", load(0.0)])
    control = """
let n = 0
foreach amps 0 %(load)g 0.020
  alter IL dc = $amps
  op
  echo "vreg_$&n = $&v(vreg)"
  let iq = -i(VH) - i(VAB)
  echo "iq_$&n = $&iq"
  let n = n + 1
end
op
echo "vbg = $&v(vbg)"
echo "ib0 = $&i(VB0)"
""" % {"load": LOAD_A}
    return sim.deck_text(corner, "ldo bench: VREG over load, VBG, bias current", body, control=control)


def psrr_deck(corner):
    body = "\n".join([supplies(corner, corner.vddh - TROUGH_V, ac=True), bandgap(),
                      "XL VDDH VDD 0 VBG VDD VREG PG ldo", load(LOAD_A)])
    control = """
op
echo "vin = $&v(vddh)"
ac dec 20 10k 100meg
let gain = db(v(vreg) / v(vddh))
meas ac g1m find gain at=1meg
meas ac g10m find gain at=10meg
meas ac g50m find gain at=50meg
"""
    return sim.deck_text(corner, "ldo bench: PSRR from the input", body, control=control)


def start_deck(corner):
    """The ldostart bench's plain deck (bench/ldostart.sp) on the corner's models and cells, for a bench that fits
    the regulator's start: its measures give pg_rise (s) and pg_vreg_v."""
    with open(os.path.join(sim.ROOT, START_DECK)) as handle:
        lines = handle.read().rstrip().split("\n")
    if not lines[0].startswith("*") or lines[-1].lower() != ".end":
        raise sim.SimulationError("%s: no title line or no .end" % START_DECK)
    return sim.deck_text(corner, lines[0][1:].strip(), "\n".join(lines[1:-1]))
