# Logic registers and sequencer

The logic has four byte-wide registers on its own clock (CKS0, 100 MHz). RG_ADDR, RG_WDATA and RG_WE are
sampled on the rising edge of CLK, and a write takes effect at that edge. RG_RDATA is registered, so it shows the
register addressed at the previous edge. Every register is cleared to its reset value by RST_N, whose release is
synchronised to CLK and takes two edges. While RST_N is low the outputs hold their reset values (BANK = 100,
TRIM = 01, PRE and LD_RST high, every other output low), before any clock edge too.

| address | name | access | reset |
|---|---|---|---|
| 0 | CTRL | read/write | 0x00 |
| 1 | WIN | read/write | 0x70 |
| 2 | STATUS | read, bit 3 write-1-to-clear | 0x00 |
| 3 | BANK | read, bit 3 write-1-to-clear | 0x04 |

Writing 1 to bit 3 of STATUS or of BANK clears that bit. Every other write to them changes nothing.

## CTRL

| bits | field | meaning |
|---|---|---|
| 0 | enable | 1 starts the sequencer; 0 returns it to RESET with every analog control off and PRE on |
| 1 | warm | warm start on the code in bits 5:3, a preset; needs no other bit but enable |
| 2 | override | the bank code is forced to bits 5:3 in every state, and the search is skipped |
| 5:3 | code | the warm start's preset or the override code |
| 7:6 | trim | pump trim as an offset from the operating code: TRIM[1:0] = (trim + 1) mod 4 |

The trim field is coded as an offset so that CTRL's reset value, and every start that writes it as zero, runs the
pump at its operating code 01. Fields 01, 10 and 11 give codes 10, 11 and 00.

A warm start's code is a preset. It reaches BANK on the edge after the write (in RESET and LDO), so the band
settles before the loop closes, and calibration may change it: a CHECK that finds the count off the 32nd harmonic
starts the cold path from SEARCH. An override is kept whatever happens. With override set, CHECK's failures run FLL
again on the same code, and a band that cannot reach 6.4 GHz ends in FAIL. The two may be combined, for a warm start
on a band that must not change. With PG already up, EN_SS rises on the second edge after the write that sets enable.

## WIN

| bits | field | meaning |
|---|---|---|
| 4:0 | twin | lock window T_win = 100 ns × (twin + 1); reset 16, 1.7 µs |
| 7:5 | w | count window W = 16 × 2^w cycles for CHECK, W / 4 (16 cycles at least) for the search; reset 3, 128 cycles (1.28 µs) |

Every code is a valid window, so WIN = 0 gives T_win = 100 ns and W = 16 cycles for both counts. W is taken once for
a whole calibration, from SEARCH (or FLL after a relock) through CHECK, so that every count that is compared with
another or with its target uses the same window; a write of w during a calibration takes effect at the next one.
T_win acts at once. With the lock detector's flag at
16 toggles, the loss-of-lock threshold is f_th = 16/T_win, 9.4 MHz at reset. The reset window is 1.7 µs, not
the 1.6 µs that puts f_th at 10 MHz, because a 10 MHz beat must raise FLAG at every phase: over exactly 16 of its
periods a third of the phases gave 15 toggles (failure note 73).

## STATUS

| bits | field | meaning |
|---|---|---|
| 0 | wrong_harmonic | CHECK found the count nearer the 31st or 33rd harmonic; cleared in RESET |
| 1 | cal_fail | calibration did not succeed, or PG did not rise within 10 µs of enable; cleared in RESET |
| 2 | reg_good | PG after its synchroniser |
| 3 | ref_lost | the reference was lost since this bit was last cleared; sticky, write 1 to clear |
| 7:4 | state | sequencer state, below; 8 is LOCKED |

## BANK

| bits | field | meaning |
|---|---|---|
| 2:0 | code | bank code in use, driven on BANK[2:0] |
| 3 | lock_lost | LOCKED was left with enable set since this bit was last cleared; sticky, write 1 to clear |
| 4 | cmp_silent | an FLL run from mid-window (after SEARCH, BIAS or PRESET) ended with no toggle of the lock detector's CMP; cleared in RESET |
| 7:5 | | read as 0 |

STATUS has no spare bit, so lock_lost and cmp_silent are read in BANK.

## Sequencer

| code | state | EN_SS | BYP | PRE | EN_H | EN_FLL | PFD_EN | CNT_EN | VIM_EN | leaves when |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | RESET | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | enable is set |
| 1 | LDO | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | PG (to WARM with warm set, else BIAS); 10 µs without PG to FAIL |
| 2 | BIAS | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | after 1 µs (to FLL with override, else SEARCH) |
| 3 | SEARCH | 0 | 0 | 1 | 1 | 0 | 0 | count | 0 | the search has chosen a band |
| 4 | FLL | 0 | 0 | 0 | 1 | 1 | 1 | 1 | 1 | CMP quiet for 1 µs after a toggle, LO or HI held for 0.5 µs, or 5 µs of FLL in the run |
| 5 | CENTRE | 0 | 0 | 0 | 1 | 0 | 1 | 1 | 1 | after 0.3 µs, on LO and HI; at once after a time-out next to a rail |
| 6 | HANDOVER | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | after 50 ns |
| 7 | CHECK | 1 | 1 | 0 | 1 | 0 | 0 | count | 1 | its count, a lock window and 1 µs of CMP quiet, or a failure |
| 8 | LOCKED | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 1 | FLAG, LO or HI over a window, or REF_LOST |
| 9 | WARM | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 1 | the first window without FLAG, or FLAG |
| 10 | FAIL | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | enable is cleared |
| 11 | PRESET | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | after 1.2 µs |

LOCK is high in LOCKED only, so it rises only after CHECK has seen the 32nd harmonic and a whole lock window without
FLAG, on the cold path as on the warm one. Codes 12 to 15 are illegal and return the sequencer to RESET on the next
edge; a cleared enable returns it to RESET from every state.

- LDO waits up to 10 µs from enable for PG. PG comes 1.6 to 4.1 µs after the start of a 1 µs rise of VDDH with
  VDD up, at each corner and at every crossing of both supplies' ends with -40 and 125 C (ldostart bench, schematic,
  clean-clone CI on 8885850), so enable may be written as the supplies come up, as long as VDDH starts its rise
  within 5.8 µs of enable.
- PRE holds VC and VI at mid-window from reset through BIAS and SEARCH. On transistors it does so through VB's
  divider, with a time constant of 0.43 µs at typ and 0.57 µs at ss, and more slowly at first from near VREG, where
  a fast VREG ramp leaves them (the search-settling record). So the first count of each search waits 2 µs, 3 µs of
  PRE after BIAS, which leaves VI some 50 mV off at ss. Each later count only needs its bank switch to settle, 13 ns
  at ss, and waits 0.1 µs.
- SEARCH is binary, MSB first, from code 4. Each step sets the code, lets it settle with PRE holding VI at
  mid-window, and counts over W / 4, 25 MHz a count at W = 128. A step keeps its bit while the count is at or above
  6.4 GHz, because a set bit lowers the frequency. The last kept step and the last dropped one are then the two
  bands that bracket 6.4 GHz, and the search keeps the one whose count is nearer. Only when every step was too slow
  has band 0 not been counted, and a fourth step counts it. Two counts' error can make the search keep the farther
  of two bands up to 50 MHz apart in distance, and CENTRE then steps it if it cannot reach 6.4 GHz.
- FLL runs the helper loop, which locks the tank's phase to the reference. While it still pulls, the lock
  detector's CMP toggles at the beat of the tank against the nearest harmonic. FLL ends when CMP, through its
  synchroniser, has toggled and then stayed quiet for 1 µs, which puts the beat under about 0.7 MHz. VI can then
  still carry a few tens of mV of the helper's offset over VC, so the tank moves by some MHz when the helper lets
  go, and the sub-sampling loop pulls that in during CHECK. A CMP that never toggles in a run proves nothing, so FLL then
  runs to its time-out, 5 µs of FLL in the run. A run that starts from mid-window after the code is set always
  sees a beat, so such a run without a toggle sets cmp_silent. After a reference loss or a failed CHECK the tank can
  still be locked, and CMP quiet there is no fault. FLL also ends when vimon's LO or HI has held
  for 0.5 µs. FLL takes no count, since stopping cml2cmos would also stop the PFD's feedback edge. A tank beating
  at almost exactly 100 MHz (6.3 or 6.5 GHz) would also look quiet at the logic's 100 MHz sampling, but only a band
  whose VI sits at a rail leaves it there, and CENTRE then steps the code.
- CENTRE turns the helper pump off and judges LO and HI after 0.3 µs. During FLL, VI carries the pump's I R_Z
  offset of up to some 0.6 V on top of VC, so a band that does reach 6.4 GHz can show LO or HI there. With the pump
  off VI falls back to VC (R_Z C2 is some 0.1 µs at ss), so a rail that still holds means the band cannot reach
  6.4 GHz. LO means the band is too fast, so the code steps up by one; HI steps it down. PRESET then runs PRE for
  1.2 µs, which takes a VI that sits alone at a rail to within some 10 mV of V_B at ss, and FLL starts a new run. A rail
  that has gone sends the sequencer back to FLL, whose run time goes on. The PFD and its divider keep running in
  CENTRE, so that FLL takes up the helper loop where it left it. After two steps, at either end of the bank, or with
  override set, the sequencer goes to FAIL.
- A run that reaches its time-out with CMP still beating and VI past LO or HI in its last 1 µs has pushed VC
  against the end of a band that cannot reach 6.4 GHz. A bent band can be flat over the last part of vimon's window,
  so VC may still be inside it and the rail would not hold with the pump off. Without override, CENTRE then steps
  the code at once towards the side that VI was last seen past. Any other time-out goes on to HANDOVER.
- HANDOVER stops the PFD and cml2cmos for 50 ns before BYP and EN_SS rise. VI and VC have already met in CENTRE.
- CHECK counts over W with the loop closed and, beside the count, runs a lock window. A count within one count of
  the target (1024 at W = 128, one count 6.25 MHz) passes. One count either side is allowed because a tank locked at
  exactly 6.4 GHz can read one off when a chain edge meets the window's edge; 6.25 MHz is under f_th. At the longer
  windows the tolerance stays 6.25 MHz. CHECK passes on such a count and a window without FLAG once CMP has been
  quiet for 1 µs in CHECK. A beat leaves CMP unchanged for at most some 0.7 of its period, so LOCK stays low while
  the tank beats more than about 0.7 MHz off, which neither the count nor FLAG sees. A count and a window that
  have passed are given up after 4 µs in CHECK if CMP is still not quiet. A count at least
  W / 8 off, halfway to the 31st or 33rd harmonic, sets wrong_harmonic and starts again from SEARCH (from FLL with
  override set). Any other failure, a count off the target, a FLAG at any time in CHECK or a CMP that does not
  settle, means the loop has not taken over, and FLL runs again on the same code. The third failed CHECK goes to FAIL.
- WARM is the warm start, entered from LDO with warm set, whatever override says. The sub-sampling loop runs on the
  preset code with the helper off and LOCK low. After the first window without FLAG the helper is powered and
  CHECK runs, so LOCK rises only on the 32nd harmonic; a FLAG goes to FLL instead. On a wrong harmonic CHECK falls
  back to SEARCH, and the lock that follows keeps wrong_harmonic set. The loop bench's 80 reference cycles end
  inside WARM.
- In LOCKED, FLAG goes to FLL at once, and LO or HI throughout a window goes to CENTRE. Every exit from LOCKED with
  enable set sets lock_lost. The retry counts of CENTRE and CHECK are kept until LOCKED has held for four windows
  without FLAG, and a FLAG before then counts as a failed CHECK, so a lock detector that flags in every window ends
  in FAIL after the third loss instead of raising LOCK again and again.
- FAIL sets cal_fail and holds every analog control off until enable is cleared.

## Count

The meter owns CNT_EN in SEARCH and CHECK. It keeps the chain stopped while the code settles, reads the states of
the chain, opens CNT_EN for exactly W / 4 cycles in SEARCH or W cycles in CHECK, stops it, and reads again four
cycles later. The chain (CNT_CLK, DIVQ1,
DIVQ0) counts down by one on each cycle of cml2cmos's output, and CNT_CLK rises on the wrap from 0 to 7, so the
position is N = 8 E − {CNT_CLK, DIVQ1, DIVQ0}, with E the CNT_CLK rising edges counted in CNT_CLK's own domain. The
count is the difference of the two positions: 1024 at 6.4 GHz and W = 128, one count for 6.25 MHz, and 256 over
the search's 32 cycles, one count for 25 MHz. E is never
cleared. Both reads are taken while the chain stands still, so E needs no synchroniser, and the TSPC states pass
through two-flop synchronisers. A count is dropped when the state is left or the hold is set, and the step is
counted again.

## Lock windows

In CHECK, LOCKED and WARM, LD_RST is high for one cycle and low for T_win, during which the lock detector counts,
so a window period is T_win + 10 ns. A window is judged two cycles after LD_RST rises, when the synchronisers show
the samples taken at the window's end, and LO and HI are judged over the same span. FLAG saturates until LD_RST, so
it is acted on as soon as its synchroniser shows it. A window ends as soon as its count reaches
T_win, so a shorter WIN written in lock takes effect at once. In every other state LD_RST is held high.

## Loss of reference

REF_LOST sets the hold without a clock. The hold forces EN_SS, EN_FLL, PFD_EN, CNT_EN and LOCK low at once, and it
is released on the second clock edge after REF_LOST has fallen. Every flop sees the hold only through a two-flop
synchroniser, and the gating lasts until that has cleared too. Under the synchronised hold the state and its timer
are frozen at the start of the step, so the interrupted step is redone: a count restarts with its settling, BIAS,
PRESET and FLL start their time again, and WARM and CHECK start a new window. LOCKED goes to FLL and reacquires through CENTRE,
HANDOVER and CHECK. The ref_lost bit is set from the synchronised hold.

With REF starting at its running mean, REF_LOST rises only on a loss at typ, ss and ff. At the slow corner at -40 C
it rises once more, for a few nanoseconds, when REF returns from a stop low or starts from rest low, while refbuf's
input coupling settles, and the hold then restarts the step in progress.
