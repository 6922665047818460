# 30: lockdet comparator never tripped

**Seen.** In the first cut of lockdet, run in an exploratory deck (refbuf, sspd and lockdet at typ, SP/SN at
6.42 GHz), CMP never rose although the replica's held sample swung to ±0.33 V. A DC sweep of the comparator alone
showed one source of pair A stuck at 0.12 V.

**Cause.** The counter's slave nodes were named `sa0`..`sa4`. That put the counter's `sa1` and `sa2` on the same nets
as pair A's degenerated sources.

**Fix.** The counter's internal nodes were renamed with a `k` prefix (`ka`, `kb`, `kf`, `kp`, `ks`, `kt`). After the
fix the same sweep tripped at 0.16 V.

**Shown by.** The comparator DC sweep at typ, and the lockdet bench (`signoff sim signoff/tally-lock.toml lockdet`).
