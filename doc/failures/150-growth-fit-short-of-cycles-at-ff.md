# The small-signal growth fit found too few cycles at ff

## Seen
The vco bench at ff failed with "2 cycles under 0.1 of the steady swing, 3 needed for a growth rate". Its start-up
deck from a small disturbance grows by 4.3 times a cycle there (by 3.2 at typ and 2.5 at ss), so the tank was past a
tenth of its steady swing by the third cycle, and the second cycle was already compressed (3.5 times against 4.3).

## Cause
A swing per cycle gives one point a cycle, and a tenth of the steady swing (some 85 mV pp) is no longer small for the
pair: the bases' differential drive is then several kT/q. A smaller disturbance did not help, because under some
0.5 mV pp the run's own numerical noise sets the crossings (0.2 mV pp gave empty cycles).

## Fix
The growth rate is fitted to the envelope at every time point, |v + j (v' - rate v) / omega|, refitted until the rate
settles, from the first rising crossing until the tank first leaves 20 mV pp, where the pair is linear at every
corner. The disturbance stays at 2 mV pp.

## Shown by
The vco bench at ff: small_growth_per_ns = 8.24, from the deck that had failed (6.67 at typ and 5.26 at ss on their
decks). The unit tests fit known growth rates of 2.5, 5 and 8 per ns within 2 % and a decay of 2 per ns with its sign.
