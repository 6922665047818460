# 153: PG pulse at start-up once the bias lines were decoupled

**Seen.** With the capacitors of note 152 and no other change, the ldo bench printed pg_delay_us 1.08 at typ and
0.97 at ff, against 2.61 and 2.26 before. A copy of the start-up deck with the waveforms written out showed PG high
from 1.08 to 1.47 us at typ with VREG at 1.58 V, then low again until 2.42 us. All four lines at 2 pF did the same.
ss (2.63 us) showed no pulse.

**Cause.** PB's capacitor to VDDH keeps the mirrors off early in the ramp, and NC's capacitor, charged by 10 uA,
brings the cascodes up about 1.5 us after the input. With the cascodes off nothing drives the pass gate, which lags
VDDH by a threshold, so the pass device conducts and VREG runs ahead of the filtered reference (VBGF 0.29 V at the
pulse). PG compares PGT with VBGF, so a VREG above 90 % of that low target reads as good. The bench's 17 mA
current source made it worse: it pulled VREG to −1.4 V before any change, and to −24 V once the gate was held off.

**Fix.** XMXS in series with XMXD keeps ENX high until NC passes about 0.7 V, so XMOFF holds the gate at VDDH and
XMCOFF holds PG low while the amplifier is unbiased. The start-up deck loads VREG with 147 ohm (17 mA at 2.5 V)
in place of the current source, because the real blocks draw nothing at 0 V.

**Shown by.** The ldo bench: pg_delay_us 2.92 / 2.58 / 2.21 at ss / typ / ff, one PG rise each. In copies of the
start-up deck the hold releases at 1.69 / 1.54 / 1.26 us with NC at 0.69 / 0.71 / 0.68 V, and VREG never goes
below −5 mV. The block before note 152 gives 2.63 us at typ on the same 147 ohm deck, so the printed delay that the
model takes is unchanged within 0.05 us.
