# WARM left for FLL at 20 ns in the loop bench

## Seen
The loop bench at typ on 460bbb7, the first run after FLAG was made to end WARM at once: EN_SS fell and EN_H rose at
20 ns, the logic ran FLL through the ten-cycle run, `en_h_max_v = 1.2`, and the settling run slipped 26 cycles
(`loop_freq` 14770 ppm, `model_match` 34 %).

## Cause
The run starts at t = 0 in WARM from the bench's wrapper, and lockdet's FLAG is high in the operating point until
the wrapper's LD_RST cycle clears it about 1 ns in. The first clock edge, at t = 0, put that FLAG into the
synchroniser, and two edges later FLAG ended WARM. Before, FLAG was judged only at a window's end, 1.7 us in. On
silicon LD_RST is high in every state before WARM, so FLAG is low on entry, but the synchroniser still shows samples
from before the first window for two cycles.

## Fix
FLAG acts in CHECK, LOCKED and WARM from the third cycle of a stretch of windows on, once its synchroniser holds
samples taken inside them.

## Shown by
The loop bench at typ on 4664169: lock held, no slip, `loop_freq = 2.48 ppm`, `model_match = 5.51 %`, 44.86 mW, the
figures of the run before the logic changed. The logic bench still fails no case.
