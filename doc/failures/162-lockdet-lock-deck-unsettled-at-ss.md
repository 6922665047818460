# At ss the lock deck does not settle at the tank's real swing

## Seen
`make lockdet-sweep CORNER=ss` on 3d75bfb (schematic, two workers, 2464 CPU s) took the tank's swing from the loop
bench's preset deck on bgr and ldo: 1.2478 V pp on band 3 at VI 1.1047 V, where the bench had driven 1.018 V pp.
The lock deck then failed its settling check, the held samples still moving by 1.295 mV over its last period pair
against the 1 mV allowed (SETTLED_MV). With no lock deck there is no A_s, no in-lock sample and no warm start, the
count deck did not run, and every case of the section reads missed. CI's lockdet bench at ss fails on the record
(no figure as_v_per_rad, lock_sample_zero_mv).

## Cause
The re-bias nodes cm of sspd and of lockdet's replica fall by about 1.4 mV every 10 ns through the whole deck
(0.4983 V at 20 ns, 0.4844 V at 120 ns), following SP's mean as vcobuf cools once the carrier runs, and the held
samples follow them: bank A's falls 0.49 mV a sample at the end of the quiet stretch, against 0.31 mV at 1.018 V pp
(a hand run of the same lock deck on 2f9d85c's record, which passed with 0.83 mV). The larger swing comes from bgr's
61.7 uA at ss (failure note 90) against the 50 uA that the vco bench's decks give the tank. The re-bias resistors are
2.2 times their comments (design review L4), which slows this restore.

## Fix
None in the record code: the sweep now drives the swing the loop's tank has, and the lock deck is right to refuse an
unsettled state. sspd's and lockdet's re-bias resistors are being resized for L4, and the sweep at ss must be run
again on those netlists.

## Shown by
The ss section of the lockdet sweep record written on 3d75bfb and its run's log, and the lockdet bench at ss on it.
