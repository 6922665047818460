# 05: loop gain planned on a sampled amplitude twice the real one

**Seen.** The lockdet bench at typ measured A_s = 0.19 V/rad with SP/SN at vcobuf's level (0.62-0.70 V pp
differential), against the 0.3 V/rad the first cut of the pump was sized for (sspd's first bench had driven SP/SN
at twice vcobuf's swing). With the measured gains (K_P 39.8 MHz/V and K_I 160 MHz/V from the vco bench, G_P 62 and
G_I 83 µA/V from the pump bench, R_P 4.3 kohm, C_I 100 pF) the loop would cross at f_c = A_s·G_P·R_P·K_P = 2.0 MHz
with its zero at f_z = G_I·K_I/(2π·G_P·R_P·K_P·C_I) = 2.0 MHz, so it would ring with little phase margin.

**Cause.** The pump was sized from the planned A_s and K_I (0.3 V/rad, 110 MHz/V), not from the measured ones.

**Fix.** The pump's P and I output mirrors changed places: G_P is now 4/3 of the first cut (83 µA/V) and G_I 3/4
(62 µA/V). At typ this gives f_c = 2.7 MHz and f_z = 1.1 MHz at pump trim 01. A sampled-data model of the
40-cycle warm start (45 degree preset) put the mean frequency over its last 20 cycles at about 30 ppm from 6.4 GHz
with these gains and under 10 ppm at trim 11 (f_c = 4.0 MHz), so the loop bench writes trim 11. The nominal gain
is to be raised so that trim 01 serves at typ.

**Shown by.** The pump bench at typ: gp_ua_per_v 82.7, gi_ua_per_v 62.0. The loop bench prints fc_est_mhz.
