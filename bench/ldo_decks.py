"""The regulator's decks that the ldo, pump and model benches write: bgr and ldo on transistors from the corner's
3.3 V input, VREG over its load and its rejection of input ripple, and its start-up to power good."""

import sim

LOAD_A = 0.017
TROUGH_V = 0.025
BIAS_NODE_V = 0.9
START_LOAD_OHM = 147.0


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


def start_load():
    return "RL VREG 0 %g\nCL VREG 0 20p" % START_LOAD_OHM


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
    body = "\n".join([
        "VH VDDH_S 0 DC %g PWL(0 0 1u %g)" % (corner.vddh, corner.vddh),
        "RH VDDH_S VDDH 0.5",
        "VD VDD 0 DC %g" % corner.vdd,
        bandgap(), "XL VDDH VDD 0 VBG VDD VREG PG ldo", start_load()])
    control = """
option method=trap
tran 10n 15u uic
meas tran pg_rise when v(pg)=%(half)g rise=1
meas tran vreg_pg find v(vreg) when v(pg)=%(half)g rise=1
meas tran vreg_end find v(vreg) at=15u
""" % {"half": corner.vdd / 2}
    return sim.deck_text(corner, "ldo bench: start-up to power good", body, control=control)
