# 182: the loop bench ran the whole phase scan for one zero

**Seen.** The loop bench at ss on 9e5c8fa (`signoff sim signoff/tally-lock.toml loop --corner ss`, schematic) ran
the model bench's phase scan of 17 reference cycles in its fits, 110 s of analysis time and 26393 iterations. From it
the loop bench takes only sspd's falling zero, where its zero decks sit.

**Cause.** The scan is as long as the lock detector's replica needs, so that the replica's sample rises through V_OS
inside it at every corner (at ss in its last two cycles). The loop's plant uses neither the replica's A_s nor V_OS,
but the loop bench ran the model bench's loop fits whole.

**Fix.** The loop bench's fits stop the scan after 12 cycles and leave the replica's figures out. Fitted from the
first 11 to 16 cycles of the same ss scan, the zero lay 0.009 to 0.029 rad from the whole scan's, where the zero
decks had found their own zero 0.060 rad from the scan's. We required A_s and the memory share of the zero decks to
stay within 0.5 %.

**Shown by.** The loop bench at ss after the change: the scan took 18731 iterations, its zero lay at -3.712 rad
against -3.690, and the zero decks put their own 0.037 rad from it. A_s read 0.140961 against 0.140735 V/rad
(+0.16 %) and the share -0.060013 against -0.059927 (+0.14 %). The model bench keeps the whole scan.
