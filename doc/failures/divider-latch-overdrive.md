# Divider: CML latches that did not regenerate

## Symptom

After the headroom fix, cell 1 alone at 1 GHz showed a differential output between -0.2 V and 0 V instead of plus and minus 0.5 V, and it never divided. Later, one of the five mismatch samples at typical failed in the same way: the output of cell 1 swung between 0.1 and 0.5 V, and the divider counted 5 to 19 for every word.

## Cause

The data and hold pairs were regular-threshold devices 1 um wide. At 125 uA a side they ran with about 0.37 V of overdrive, so the 0.5 V swing of the loads could not steer them, and the loop gain of the hold pair stayed near one. The master latch of the prescaler also took out and the swallow through a weighted vote, which gave its low level only half the differential current, so a small offset was enough to stall the toggle loop.

## Fix

All data and hold pairs were changed to nfet_01v8_lvt and widened. The master latch now has a plain pair on out, and the swallow drives a single 9 um device on the side that clears the master. That device stays off at the low level of the swallow and outvotes out 3 to 1 at its high level. The toggle loop then sees the full tail current in both states, and the failing mismatch sample counts every word.
