# 175: a stronger n switch in sspd evens out A_s, but drops the held common mode under the pump's input range

**Seen.** sspd's tracking is what makes A_s corner-bound. In the model bench's zero decks at ss on 9e5c8fa, bank A's
held node follows xp during tracking with a gain of 0.549 and a lag of 25.4 ps (a fit at 6.4 GHz over the last
tracking phase), so the switch's on resistance with the held node gives some 38 ps where the comment meant 11 ps.
At the 0.5 V re-bias the n switch conducts 127 / 247 / 440 uS a micron at ss / typ / ff and the p switch about
12, in a DC deck of one device at each corner. We ran the zero decks by hand with the n switches and their
dummies at 8 um (two fingers) and the p switches at 4 um, everything else as on 9e5c8fa:

| zero decks | A_s (V/rad) | tracking gain | xp amplitude | held common mode |
|---|---|---|---|---|
| ss, 9e5c8fa | 0.1407 | 0.549 | 0.271 V | 0.524 V |
| ss, stronger n switch | 0.1847 | 0.709 | 0.249 V | 0.396 V |
| ss, the same with lockdet's replica copied | 0.1738 | 0.710 | 0.238 V | 0.396 V |
| ff, 9e5c8fa | 0.2303 | | | 0.586 V |
| ff, stronger n switch | 0.2213 | 0.931 | 0.220 V | 0.419 V |

The ff to ss ratio of A_s fell from 1.64 to 1.20.

**Cause.** The wider n switches inject more channel charge as they open, and the p halves that took it back are
smaller, so the held common mode falls by some 0.13 to 0.17 V. gmpump's lv input pair then leaves saturation: its
G_P, from the model bench's gmpump deck with the held common mode swept, falls from 67.8 to 52.5 uA/V at ss and
from 91.6 to 81.0 uA/V at ff. At ss the pump takes back all that the sampler gained. The model bench fits G_P
with the held common mode at 0.6 V, so it would not see that loss, and the change was not kept.

**Fix.** None kept. A stronger switch needs a pump input that holds its gain down to some 0.3 V of held common
mode (failure note 176). Note that the same deck puts today's G_P at the held common mode 5 % under the fit at ss
(67.8 against 71.1 uA/V) and 0.3 % under it at ff.

**Shown by.** Hand runs of the model bench's zero decks (zero_plus and zero_minus of `signoff sim ... model` at ss
and ff on 9e5c8fa, sspd and lockdet swapped in the cells file) and of its gmpump deck with the common mode swept.
