# 21: ldo PSRR short of the row at every frequency (open)

**Seen.** `signoff sim signoff/tally-lock.toml ldo --corner ss` (3.110 V in, 17 mA, 20 pF): psrr_1m_db 15.8,
psrr_10m_db 4.6, psrr_50m_db 16.1 against 40, 26 and 20 dB. Typ gives 18.4, 8.6, 14.5; ff 20.5, 11.2, 12.0.

**Cause.** The crossing of the loop is 0.7-1.3 MHz (fixed by no-load stability, see note 20), so there is almost no
loop gain at 1 MHz. The pass device at 0.56 V of headroom has gds of about 2 mS, and with 220 pF on VREG that alone
sets about 20 dB at 1 MHz. Near 10 MHz the loop's correction is out of phase and adds to the ripple. At 50 MHz the gate
follows VDDH only through Cgs against Cgd (1 - k about 0.12), and gm_p·(1 - k) into 220 pF leaves about 16 dB.
Scratch runs with a cap from the gate to VDDH (5 pF) and a smaller Cc moved 50 MHz to about 20 dB but lowered
the no-load margin to 51 deg and did not help 10 MHz.

**Fix (not yet done).** The crossing has to reach about 15 MHz at 17 mA while staying below the no-load pole, so the
amplifier's gm must track the load: a tail current fed by a 1:1000 replica of the pass device (adaptive bias), with a
larger output capacitor (about 400 pF) and a gate-to-VDDH capacitor for 50 MHz. Within the 0.3 mA quiescent
budget, a fixed-bias Miller loop can't do both. The rows stay unmet on this first cut.
