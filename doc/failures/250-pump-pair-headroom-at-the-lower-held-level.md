# 250: gmpump's lv input pair ran out of headroom at the NMOS-only sampler's held level

## Seen
The NMOS-only sampler holds gmpump's gates at 0.31 to 0.37 V, where the old one held them at 0.51 to 0.60 V. We ran
the gmpump DC deck of the pump and model benches (`pump_decks.gmpump_deck`, VREG 2.5 V, IB from bgr on transistors)
by hand on 202f1cf's cells at the seven crossings of tt, ss and ff with -40, 27 and 125 C, each at that crossing's
held level and over 0.25 to 0.45 V. G_P at trim 01:

| crossing | held level | G_P | from typ | G_P at 0.25 / 0.30 / 0.35 / 0.40 / 0.45 V |
|---|---|---|---|---|
| tt 27 C | 0.338 V | 58.25 uA/V | 0 % | 45.4 / 54.1 / 59.2 / 61.9 / 63.4 uA/V |
| tt -40 C | 0.338 V | 54.68 uA/V | -6.4 % | 45.7 / 52.1 / 55.2 / 56.8 / 57.6 uA/V |
| ss -40 C | 0.312 V | 46.83 uA/V | -19.8 % | 42.3 / 46.3 / 48.1 / 49.0 / 49.6 uA/V |
| ss 125 C | 0.316 V | 53.91 uA/V | -7.7 % | 43.8 / 51.9 / 57.3 / 60.5 / 62.4 uA/V |
| ff -40 C | 0.363 V | 66.45 uA/V | +13.7 % | 51.3 / 60.7 / 65.6 / 68.1 / 69.4 uA/V |
| ff 125 C | 0.370 V | 74.76 uA/V | +28.0 % | 46.6 / 59.8 / 71.2 / 79.1 uA/V, 0.45 V not read |

At tt 125 C bgr's gmin stepping met a singular matrix in most of these decks, so that row is left out.

## Cause
Two causes. The lv pair's source-gate voltage at its 10 uA is only 0.48 to 0.64 V, so at the held level its sources
sit at 0.85 to 0.96 V. Its drains sit at the load diodes' 0.63 to 0.75 V plus a bank switch's drop, which leaves a
drain-source voltage of 0.18 to 0.20 V at every crossing. Against the kit model's saturation voltage of 0.15 to
0.25 V, the pair is in triode at 125 C and on the edge elsewhere, so its gain follows the held level. An operating
point of the same deck at the held level:

| crossing | Vds | Vdsat | margin |
|---|---|---|---|
| tt 27 C | 0.191 V | 0.189 V | +0.002 V |
| tt -40 C | 0.194 V | 0.155 V | +0.039 V |
| tt 125 C | 0.184 V | 0.240 V | -0.055 V |
| ss -40 C | 0.189 V | 0.146 V | +0.043 V |
| ss 125 C | 0.190 V | 0.231 V | -0.041 V |
| ff -40 C | 0.203 V | 0.162 V | +0.041 V |
| ff 125 C | 0.192 V | 0.247 V | -0.055 V |

R_D of rhigh was the second. Its TC of about -2300 ppm/K gives 30.7 kohm at ss -40 C and 21.0 kohm at ss 125 C,
which was meant to offset the old sampler's spread (failure note 240). The new sampler's A_s is flat, so that TC now
only moves G_P with temperature.

## Fix
The input pair is sg13_hv_pmos 4/0.45 um, each on its own n-well at its source. Its source-gate voltage of 0.79 to
0.93 V lifts the sources to 1.16 to 1.25 V while the loads, switches and mirrors stay as they were. R_D is rppd,
w=0.5 um and l=32.6 um (16.7 kohm at typ), as lpf's R_P is, so that G_P R_P is close to a ratio of rppd values. The
length puts G_P at 58 uA/V at typ with the gates at 0.34 V. The pump bench's gmpump level and its turn-on deck's held
source are 0.34 V, the held level at typ, in place of 0.6 V.

## Shown by
The same hand runs on this change. G_P at trim 01 is 58.07 / 57.08 / 57.00 / 52.36 / 52.32 / 62.66 / 62.69 uA/V at tt
27, tt -40, tt 125, ss -40, ss 125, ff -40 and ff 125 C at their held levels. Over 0.25 to 0.45 V it stays within
-4.1 % and +1.9 % of its value at the held level at every crossing, the widest at ff 125 C. The pair's drain-source
voltage is 0.48 to 0.51 V at the held levels, against a saturation voltage of 0.17 to 0.28 V, and 0.39 to 0.42 V at
0.25 V, at least 0.10 V over it. G_I over G_P is 0.7498 and the trim ratios 0.753 and 1.49, as before. The spread of
G_P over the crossings, 10 % low at ss, is failure note 251.

The model bench's settling deck by hand (`fits.settle_deck`, gmpump into lpf with the varactors measured at each
crossing's preset, a 50 mV held step) gives tau_P 2.11 / 2.02 / 2.29 / 2.14 / 2.48 / 1.87 / 2.13 ns and tau_I 1.89 /
1.80 / 2.04 / 1.89 / 2.17 / 1.62 / 1.91 ns, in the same order. On 202f1cf at its old 0.56 V level it gave 2.12 and
1.90 ns at typ.

The pump bench (`signoff sim signoff/tally-lock.toml pump`, schematic, one corner a run) meets its ten rows at typ, ss
and ff. G_P reads 58.05 / 52.58 / 62.56 uA/V at 0.34 V, and the gmpump leakage 0.0020 / 0.137 / 0.0020 nA. The
turn-on kicks the tank by +0.15 / +0.12 / +0.45 deg and -6.2 / -4.3 / -11.4 kHz. The input-referred offset is 14.3 /
17.0 / 12.3 mV, read at 0.5 V out (1.0 mV at most at 1.25 V), where the old pair at 0.34 V read the same 14.2 mV at
typ. It comes from the outputs' resistance, divided by a smaller G_P than at 0.6 V.

The model bench's scan and zero decks by hand with the NMOS-only sampler at typ, ss and ff found their operating
points with the hv pair on the held nodes. Its gates lower A_s by 1.3 to 1.4 % (0.2131 / 0.1983 / 0.2201 V/rad
against 0.2160 / 0.2011 / 0.2232 V/rad with the lv pair), lower the held level by 1.6 to 2.2 mV, and take the
sampler's memory from -0.051 / -0.059 / -0.040 to -0.055 / -0.062 / -0.044.
