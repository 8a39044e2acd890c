# Divider: a jump of the word moved div by two input periods at fast_hot

## Symptom

`make crossings` at commit a835db4 ran the divider testbench on the extracted divider at fast_hot (ff, 1.71 V, 125 C, passives low) and found 14 ratios wrong. The cycle with word 31 that followed a cycle of 16 lasted 33 input periods, with its word changed 0.81 ns after div. Every later word change, placed by the testbench from the predicted div edges, then fell outside the divider's window. With word 31 held the divider counted 31 in every cycle. At slow_rc_low (ss, 1.71 V, 125 C, passives low) the periods between div edges moved by a fifth to a third of an input period from cycle to cycle, and the bench stopped before its figures.

## Cause

Not traced to a node. The same deck with the divider drawn before this change (commit 5366e7d, beta-multiplier tails, no load drop, standard-threshold shifter) gave the same 33 for the same jump, and the new drawing fed from nbias instead of cbias counted 29 there, so neither the V/R bias nor the load drop is the cause. The divider's coupled level shifters centre on the recent duty, and a jump from 16 to 31 changes the duty of every CML output at once. This is the word-dependent delay of the design review's finding R27, grown at the hot, fast crossing until it slips the count.

## Attempts

Three repairs were tried on the extracted divider with the divider testbench at the crossings, under the scratch configuration of `make crossings` restricted to the divider bench.

| attempt | change | fast_hot | slow_rc_low | other corners |
|---|---|---|---|---|
| 1 | DC-coupled CML-to-CMOS shifter and a half-current second cell (commit a06c1a1 with the compact drawing of 0c10063) | every ratio counted | every ratio counted, swing margin 36 mV | div never rose at slow_cold (doc/failures/divider-dc-shifter-cold.md) |
| 2 | the CML cells drawn compactly and the DCVSL cells with keepers, coupled shifter, second cell at the first cell's sizes (commit 21c694d) | 16 to 31 counted 33, later words out of their window | the same | every ratio counted at tt, slow, fast and slow_cold |
| 3 | as 2, with the second cell's clock pairs at 16 um in place of 8 um, to steer its tail with less clock swing (not committed) | div rose 24 times of 25 | later words out of their window | miscounted at slow as well |

In attempt 2 the least CML swing margin was 56 mV at fast_hot and 62 mV at slow_rc_low, against 77 mV at slow, where every ratio counts. The first cell's output swings only about 420 mV at those crossings, while 364 mV switches a pair fully at the higher V/R current of the low passives, and the coupled clock of the second cell moves with the duty on top of that.

## Fix

Not found. A DC-coupled shifter into the DCVSL cells removed the failure at both crossings but could not switch at slow_cold, and the coupling between the two CML cells is still AC. The failure stands in signoff/pending (crossings-extracted).
