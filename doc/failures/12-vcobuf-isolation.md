# 12: vcobuf reverse isolation short of 30 dB

**Seen.** First cut of vcobuf, one npn13G2 follower a side with its emitter on the output, in a scratch run of the
vco bench at typ: buf_isolation_db 29.06 against the 30 dB budget.

**Cause.** A differential signal forced on SP/SN reaches the base through the follower's base-emitter
capacitance. With the tank at 161 ohm a side at resonance and about 10 fF of Cbe at 0.5 mA, that is -29 dB, and
the follower's current cannot come down without losing the output swing into the 90 fF load.

**Fix.** A 100 ohm rppd between each emitter and its output divides the forced signal against the emitter's
50 ohm before it reaches Cbe. Its pole with the load sits near 11 GHz.

**Shown by.** `signoff sim signoff/tally-lock.toml vco --corner typ`: buf_isolation_db 35.7, buf_out_vpp_diff 0.71.
