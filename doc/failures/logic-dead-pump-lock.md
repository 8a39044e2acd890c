# Logic: lock declared on a dead pump

## Symptom

With the lock windows started as soon as the edge difference settled, the dead-pump case of the logic bench (no pump current, the kept band 5 MHz fast) declared lock 4.3 us after the hold was released and enabled the output at 1202.5 MHz. The lock was lost about 2 us later, declared again after the second search, and only then did the loss-soon-after-lock rule set cal_fail.

## Cause

The difference is sampled half a reference cycle from the aligned edges, so it stays constant while the phase lies anywhere in a window one reference period wide. A 5 MHz error moves the phase by 20.8 ps a cycle and crosses that window in 480 cycles, so 256 quiet cycles always come between two moves.

## Fix

The four windows now start at a zero crossing of the phase, seen as a change in the aligned sample, and only after 512 quiet cycles when no crossing comes. From a crossing, half a window is left, 240 cycles at 5 MHz, so the difference moves before lock. The dead-pump case now never declares lock and sets cal_fail after two time-outs, at 81.3 us.
