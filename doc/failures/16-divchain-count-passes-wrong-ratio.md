# Divider-chain count passes a wrong ratio

## Seen
The divider-chain bench counted the rising edges of tspcdiv4's OUT and of CNT_CLK in a window of 384 input cycles.
Edges of a divide-by-31 or divide-by-33 chain, fed to that count, give 12 edges and `count_err` 0, as a
divide-by-32 does; so does any of divide-by-61 to 67 on the CNT_CLK output, which gives 6.

## Cause
A window of 12 output periods resolves the ratio to about one part in 12, not one input cycle in 32.

## Fix
The bench also prints `ratio_err_72` and `ratio_err_58`: for each output, the larger of the mean interval's
distance from the ratio and the largest interval's distance from the mean, both in input periods. Rows
divchain_ratio_72 and divchain_ratio_58 hold it to half an input period. `count_err` stays, for a missing or an
extra edge.

## Shown by
Unit tests with edges at ratios 31, 32 and 33 against 32, 63, 64 and 65 against 64, intervals alternating 31 and
33, and edges from a divide-by-31 square wave. divchain (schematic) at typ, ss and ff: `count_err_72` and
`count_err_58` 0 at all three, `ratio_err_72` = 0.0178, 0.0314 and 0.0112 and `ratio_err_58` = 0.0138, 0.0277 and
0.0092 input periods; 284.7 s of CPU at typ and 393.7 s at ff.
