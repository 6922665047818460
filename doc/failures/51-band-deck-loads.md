# Band decks spend two thirds of their time on stages the tank does not see

## Seen
The vco bench took 443 to 518 CPU seconds a corner in the last clean-clone CI run, and its band deck is also run by
the model, loop and fllacq benches. A hand run of one band-deck point at typ (band 3, VI and VP 1.25 V, 5 ns from
the operating point, every stage of the bench on transistors) took 39.5 CPU seconds, about 7.9 s a nanosecond.

## Cause
Of some 470 devices in the deck, lockdet has 167, refbuf 87 and the second div2h 31. None of them reaches the tank
but through vcobuf or an off div2h. Only lockdet's replica of the sspd banks loads SP/SN; its comparator, chain and
flag logic hang on the held nodes behind the switches. refbuf only clocks the samplers, and in every measurement
window one bank tracks and the other holds. The second div2h sits behind the first, which is off in lock.

## Fix
The deck keeps vco, vcobuf, sspd, div2q, both spinebufs and the first div2h. A second sspd stands for lockdet's
front end, with 5 fF of comparator gate on each held node. CKS0 and CKS1 are DC levels with bank A tracking, so REF
and refbuf are out. The first div2h's outputs carry 3 fF of wire in place of the second div2h.

## Shown by
Hand runs of the same point at typ with the trimmed loads. The deck took 13.8 CPU seconds, and the tank read within
0.002 MHz of the full deck in every 1 ns window from 1 to 5 ns, its swing and tail current within 0.01 %. Leaving
out the second div2h alone moved it by less than 0.001 MHz. In band 3's two-point deck the top end moved by 0.033
MHz and the bottom by 0.001 MHz. The top end of a full deck is read 0.5 ns after a sampler bank switch, and that
kick is gone from the trimmed deck.

The same kick explains the one figure that moves by more than 1 %. vcobuf's differential swing at the top ends and
at the check point read 0.6 to 2.7 % higher in the full decks than in the trimmed ones, most at ss, because the
decaying kick rode on SP/SN. Points with no switch before them agree within 0.6 %.

The vco bench with these loads (and notes 52 and 53) took 162.5, 170.0 and 162.8 CPU seconds at typ, ss and ff,
against 507.0, 567.2 and 586.8 s for the full decks. Both sets ran on the same machine while other benches ran
beside them.
