# Divider: a jump of the word moved div by two input periods at fast_hot

## Symptom

`make crossings` at commit a835db4 ran the divider testbench on the extracted divider at fast_hot (ff, 1.71 V, 125 C, passives low) and found 14 ratios wrong. The cycle with word 31 that followed a cycle of 16 lasted 33 input periods, with its word changed 0.81 ns after div. Every later word change, placed by the testbench from the predicted div edges, then fell outside the divider's window. With word 31 held the divider counted 31 in every cycle. At slow_rc_low (ss, 1.71 V, 125 C, passives low) the periods between div edges moved by a fifth to a third of an input period from cycle to cycle, and the bench stopped before its figures.

## Cause

Not traced to a node. The same deck with the divider drawn before this change (commit 5366e7d, beta-multiplier tails, no load drop, standard-threshold shifter) gave the same 33 for the same jump, and the new drawing fed from nbias instead of cbias counted 29 there, so neither the V/R bias nor the load drop is the cause. The divider's coupled level shifters centre on the recent duty, and a jump from 16 to 31 changes the duty of every CML output at once. This is the word-dependent delay of the design review's finding R27, grown at the hot, fast crossing until it slips the count.

## Fix

Not built. The shifters between the CML cells and into the DCVSL cells need DC coupling, so that the crossing no longer follows the duty. Until then the failure stands in signoff/pending (crossings-extracted).
