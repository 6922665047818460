# At ff the chain misses FLAG at the tank's real swing

## Seen
`make lockdet-sweep CORNER=ff` on 54abebb (schematic, two workers, 2705 CPU s of decks) took the tank's swing from
the loop bench's preset deck on bgr and ldo: 0.9565 V pp on band 3 at VI 1.6234 V, where the bench had driven
1.100 V pp. The lock deck settled (0.23 mV over its last period pair) and gave A_s 0.2244 V/rad, against 0.2461 V/rad
at the typed swing. The count deck, its carrier scaled by that A_s, gave 16 chain clock rises after RST, the last at
797.2 ns, and FLAG never rose (it peaked at 2 mV), so count_to_flag was not printed and, with no count to FLAG,
every beat row of the section reads missed. The lockdet bench at ff on that record matched it (A_s -0.14 %, the
in-lock sample at the banks' zero -0.89 %), and its count deck, scaled by its own A_s of 0.2241 V/rad, reached FLAG
on the 16th rise, so that every row was met there.

## Cause
Not separated. It is the case of failure note 103, where a carrier 6 % smaller lost FLAG in the same way at ff. At
the tank's real swing A_s is 9 % below the typed swing's, and there two carriers 0.14 % apart give FLAG and no FLAG,
so the chain's count to FLAG has no margin left on the beat's amplitude at ff. The lower swing comes from bgr's
smaller current at ff against the 50 uA of the vco bench's decks.

## Fix
None in the record code, which now drives the swing that the loop's tank has. lockdet's comparator latch is being
changed (failure notes 74 and 100), and the sweep at ff must be run again on it.

## Shown by
The ff section of the lockdet sweep record written on 54abebb and its run's log, and the lockdet bench at ff on it.
