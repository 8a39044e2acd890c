# Divider: DCVSL cells lost the swallow of cell 3

## Symptom

At typical the divider bench counted 27 for N = 31, 26 for N = 30 and 24 for N = 28, so every word with p3 and p2 both set lost the extra cycle of cell 3. Cells 3 and 4 alone, clocked at 675 MHz, counted 6 instead of 7 and 4 instead of 5, and their latch nodes sat at 0.7 to 0.9 V for nanoseconds at a time.

## Cause

The two latches of each clock phase shared one clock foot. While the foot was off, the node between it and the pull-down branches was charged from the high node of one latch and then shared that charge with the floating low node of the other. The swallow latch, whose low node floats for most of the cycle, was lifted far enough to lose its state.

## Fix

Every latch now has its own clock foot (1.5 um), which adds two transistors a cell. With only that change, cells 3 and 4 alone count 5, 6 and 7 correctly. The slave latch loads were also widened to 1 um, with 2 um pull-downs, because the slave output drives the next cell and the output inverter.
