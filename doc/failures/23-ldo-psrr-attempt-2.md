# 23: ldo PSRR, attempt 2 (50 MHz met, 1 and 10 MHz still short)

**Seen.** The first cut (note 21) gave 15.8 / 4.6 / 16.1 dB at 1 / 10 / 50 MHz in
`signoff sim signoff/tally-lock.toml ldo --corner ss`, against 40 / 26 / 20 dB.

**Cause.** We split the rejection into two parts with scratch AC decks of the same bench (ss, 17 mA, VREG held
through 1 F for the first part, driven for the second). With the gate ripple k·v_in, the ripple current into a held
output is N = gds + gm·(1 − k), and the output admittance of the closed loop is Y. PSRR is |Y / N|.

| f | N | k | Y | PSRR |
|---|---|---|---|---|
| 1 MHz | 26.4 mS | 0.70 | 161 mS | 15.7 dB |
| 10 MHz | 13.1 mS | 0.87 | 22 mS | 4.5 dB |
| 50 MHz | 11.4 mS | 0.88 | 73 mS | 16.1 dB |

The pass device has gm = 78 mS and gds = 2.0 mS at the trough. The gate is a capacitive node, so it follows VDDH
only by the Cgs : Cgd division (1 − k = 0.11 with Cc removed), and the path through Cc and the fold node adds more
at 1 MHz. gm·(1 − k) is then 4 to 12 times
gds and sets N. The loop already gives Y = 161 mS at 1 MHz, through the cascode Miller path (Y is about gm·Cc/C_gate).
Near 10 MHz that path rolls off at the fold node pole (gm of the cascode over Cc, a few MHz with 20 uA), so Y is
inductive and resonates with the output capacitance. That is the dip at 10 MHz.

**Tried.**
- The proposal of note 21 first. Two 1:400 replicas of the pass device fed the tail and both fold sinks, with 400 pF
  out and 10 pF from the gate to VDDH. The replica-to-sink path is a positive local loop that only the balance of
  the load mirror holds back. At 20 mA the DC loop gain changed sign (the loop deck started at −180 deg) and VREG drifted to 2.547 V.
  At no load the 10 pF gate capacitor and 400 pF cut PM to 33 deg. Dropped.
- Fixed-bias variants, each a scratch run of the ldo bench at ss. 400 pF alone gave 15.8 / 0.9 / 21.9 dB and PM
  54.4 deg at ff. Three times the cascode current with it gave 15.0 / 10.1 / 21.4 dB. Adding 10 pF from the gate to
  VDDH to that moved 50 MHz to 28 dB, but 1 MHz fell to 14 dB and the no-load PM to 36 deg. The same 10 pF with a 30 pF
  Cc and twice the cascode current gave 15.5 / 0 / 28 dB. 600 pF out with three times the cascode current gave 25 dB
  at 50 MHz but PM 53.8 deg.

**Kept.** 400 pF out (8 × 50 pF), cascode branch at 60 uA (sinks 80 uA, cascodes and loads five times wider), and Cc
13 pF to bring the no-load PM back. `signoff sim signoff/tally-lock.toml ldo` on the schematic:

| corner | 1 MHz | 10 MHz | 50 MHz | PM 0 / 20 mA | iq | sat margin |
|---|---|---|---|---|---|---|
| ss | 15.1 dB | 10.4 dB | 21.4 dB | 68.2 / 91.3 deg | 0.224 mA | 0.247 V |
| typ | 17.6 dB | 13.1 dB | 19.4 dB | 66.9 / 91.2 deg | 0.241 mA | 0.290 V |
| ff | 19.5 dB | 14.6 dB | 16.1 dB | 66.2 / 90.9 deg | 0.291 mA | 0.318 V |

The 50 MHz row is now met at ss. VREG and PG rows stay met at every corner. The quiescent current rose by about
70 uA (ff 0.291 mA, under 0.3 mA), and PG now rises 2.96 us after the ramp starts at ss (2.75 us before).

**Why 1 and 10 MHz still fall short.** With a capacitive gate, PSRR ≈ Y/N ≈ (C_c/C_gate) / (gds/gm + 1 − k). The shunt
gain C_c/C_gate cannot exceed about 2 while the inner loop (crossing gm·C_c / (2π·C_gate·C_out)) stays below the fold pole,
and gds/gm alone is 0.025 at the ss trough. The bound is then about 38 dB even with k = 1, and k is 0.7 to 0.9
with this gate drive. Meeting 40 dB needs both a gate that follows VDDH to about 1% from 1 to 10 MHz and a lower gds.
A longer pass device (L = 0.8 um, W = 7000 um keeps 0.24 V of margin) halves gds but triples the gate capacitance,
so it also needs a faster gate driver. We did not try that here.
