# 36: A_s halves at vcobuf's real output level

**Seen.** The first round measured A_s = 0.307 V/rad at typ with SP/SN driven at 0.35 V peak a side through 75 ohm,
1.4 V pp differential. vcobuf delivers 0.63-0.78 V pp differential through about 150 ohm. Scan decks with that
drive gave, with the first-round sizes, about 0.14 V/rad at typ and 0.085 V/rad at ss.

**Cause.** The detector is passive, so A_s can never exceed the differential peak on SP/SN (0.29-0.39 V). Of that,
the 96 fF coupling capacitor against about 35 fF on xp passed 0.73, and the 2/4 um transmission gates at the
0.5 V common mode are weak at ss (1.14 V, 125 C), which left 0.27 of the input at ss.

**Fix.** C1/C2 are 200 fF and the switches, dummies and local clock inverters are twice as wide (4/8 um), in sspd
and in lockdet's replica alike. That raised the transfer at ss from 0.27 to 0.49 of the differential peak on
SP/SN. Switches four times as wide loaded the 150 ohm source so much that A_s fell again (0.101 against 0.109 V/rad
in the same fast scan at ss). A_s >= 0.33 V/rad at ss is not reachable at this drive level: at a transfer of 0.49
it needs about 1.35 V pp differential on SP/SN.

**Shown by.** The lockdet bench's scans (signoff sim): A_s = 0.184 / 0.139 / 0.245 V/rad at typ / ss / ff with
0.62 / 0.57 / 0.68 V pp differential on SP/SN, held common mode 0.50-0.58 V.
