# Logic registers

The logic has four byte-wide registers on its own clock (CKS0, 100 MHz). RG_ADDR, RG_WDATA and RG_WE are
sampled on the rising edge of CLK, and a write takes effect at that edge. RG_RDATA is registered, so it shows the
register addressed at the previous edge. Every register is cleared to its reset value by RST_N, whose release is
synchronised to CLK and takes two edges.

| address | name | access | reset |
|---|---|---|---|
| 0 | CTRL | read/write | 0x00 |
| 1 | WIN | read/write | 0x6F |
| 2 | STATUS | read, bit 3 write-1-to-clear | 0x00 |
| 3 | BANK | read | 0x04 |

## CTRL

| bits | field | meaning |
|---|---|---|
| 0 | enable | 1 starts the sequencer; 0 returns it to RESET with every analog control off |
| 1 | warm | warm start, taken only with override set |
| 2 | override | the bank code is taken from bits 5:3 instead of the search |
| 5:3 | code | bank override code |
| 7:6 | trim | pump trim, driven on TRIM[1:0] |

With enable, warm and override set, the sequencer waits for PG and then enters LOCKED directly on the override
code with the helper off, skipping SEARCH, FLL and CHECK. The loop bench writes 0xDC (override, code 3, trim 3)
and one cycle later 0xDF (enable, warm, override, code 3, trim 3) this way.

A warm start on a code one or two bands off can pull the loop in on the 31st or 33rd harmonic (6.2 or 6.6 GHz),
where the lock detector aliases as the loop does and stays quiet. The sequencer must therefore power the helper after
the first window without FLAG, run CHECK once and raise LOCK only when the count agrees with the 32nd harmonic,
setting wrong_harmonic otherwise. This version does not yet do so: CHECK and its count come with the full sequencer,
and until then LOCK after a warm start says only that the loop is quiet, not that it is on 6.4 GHz.

## WIN

| bits | field | meaning |
|---|---|---|
| 4:0 | twin | lock window T_win = 100 ns × (twin + 1); reset 15, 1.6 µs |
| 7:5 | w | count window W = 16 × 2^w cycles; reset 3, 128 cycles (1.28 µs) |

With the lock detector's flag at 16 toggles, the loss-of-lock threshold is f_th = 16/T_win, 10 MHz at reset.

## STATUS

| bits | field | meaning |
|---|---|---|
| 0 | wrong_harmonic | CHECK found lock on the 31st or 33rd harmonic; cleared in RESET |
| 1 | cal_fail | calibration did not succeed, or PG did not rise within 5 µs; cleared in RESET |
| 2 | reg_good | PG after its synchroniser |
| 3 | ref_lost | the reference was lost since this bit was last cleared; sticky, write 1 to clear |
| 7:4 | state | sequencer state, below |

LOCKED is the only state code with bit 3 set, so STATUS bit 7 is the locked flag (the LOCK output, which
also falls at once when the reference is lost).

| code | state | EN_SS | BYP | PRE | EN_H | EN_FLL | PFD_EN | CNT_EN | VIM_EN |
|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 | LDO | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 2 | BIAS | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 |
| 3 | SEARCH | 0 | 0 | 1 | 1 | 0 | 0 | 1 | 0 |
| 4 | FLL | 0 | 0 | 0 | 1 | 1 | 1 | 1 | 1 |
| 5 | CENTRE | 0 | 0 | 0 | 1 | 0 | 0 | 1 | 1 |
| 6 | HANDOVER | 0 | 0 | 0 | 1 | 0 | 0 | 1 | 1 |
| 7 | CHECK | 1 | 1 | 0 | 1 | 0 | 0 | 1 | 1 |
| 8 | LOCKED | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 1 |

While the REF_LOST hold is set, EN_SS, EN_FLL, PFD_EN, CNT_EN and LOCK are forced low whatever the state.
The hold is set asynchronously by REF_LOST and released on the second clock edge after REF_LOST has fallen.
In LOCKED, LD_RST is high for the first cycle of each window; in every other state it is held high.

In this version, RESET, LDO, BIAS and LOCKED step as described in the architecture. A FLAG at the end of a
window, or the hold, takes LOCKED to FLL, and LO or HI for a whole window takes it to CENTRE. SEARCH makes one
bank count and, like FLL, CENTRE, HANDOVER and CHECK, holds its state until enable is cleared.

## BANK

| bits | field | meaning |
|---|---|---|
| 2:0 | code | bank code in use, driven on BANK[2:0]; the override code when override is set, else 4 in RESET |
| 7:3 | | read as 0 |
