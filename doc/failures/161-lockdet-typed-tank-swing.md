# The lockdet bench drove a typed tank swing

## Seen
`make lockdet-sweep CORNER=typ` on 943d74c (schematic, one worker) took the tank's swing from the loop bench's preset
deck on bgr and ldo: 1.0857 V pp on band 3 at VI 1.3235 V, 6400.46 MHz. The bench had driven vcobuf at 1.069 V pp
(TANK_VPP_DIFF, the vco bench's tank_vpp_diff typed in for each corner). At the measured swing the lock deck's A_s
is 0.1895 V/rad against 0.1876 V/rad before (+1.0 %), each beat's peak sample is some 1.4 mV higher, and the worst
case of every beat is the one recorded before. At ss the same decks give 1.2478 V pp where the bench had driven
1.018 V pp (+22.6 %), since bgr gives the tank 61.7 uA there (failure note 90), and the lock deck no longer settles
(failure note 162). At ff they give 0.9565 V pp where it had driven 1.100 V pp (-13.0 %), A_s falls to 0.2244 V/rad,
and the chain no longer reaches FLAG (failure note 163).

## Cause
The typed swings came from the vco bench's decks, which feed the tank from an ideal 2.5 V source and 50 uA bias
sources and read it 1 ns after a step of VP, where the loop's tank runs on bgr and ldo. The vco was not among the
blocks that the record's sums cover either, so a change of the oscillator would have left the record stale while CI
read it as current.

## Fix
The sweep runs the vco bench's band decks for the VI that gives 6.4 GHz on the loop's band and then the loop bench's
preset deck there, and records the swing (tank_vpp_diff), which every sweep deck and CI's deck drive. coil_pi, vco,
div2q, spinebuf, div2h, bgr and ldo, the tank decks' code and the vco and loop benches' constants are in the record's
sums. The tank decks add 51 CPU s to the sweep at typ.

## Shown by
`make lockdet-sweep CORNER=typ` on 943d74c, and the lockdet bench at typ on the record it wrote (3d75bfb): every row
met, A_s from its own step 0.05 % above the record's.
