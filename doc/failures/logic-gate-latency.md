# Logic: the sticky bit and the output gate lagged a slip

## Symptom

In the railed cases a STATUS read two cycles after lock fell showed lock and lock_lost both clear. After a change of the reference from 100 to 90 MHz the output gate closed 12 reference cycles later, while the model's output had left 1194.6 MHz after 4 cycles.

## Cause

The offset sample passed three synchroniser stages and a difference register, and the slip then went through the lock detector's and the sequencer's registers before it reached the gate and the sticky bit, one stage apart.

## Fix

Both samples are resolved in two stages, the difference is left unregistered, and the slip is flagged on the edge that clears locked. The gate is the AND of two flops and falls on that edge, and STATUS.lock_lost sets on it. The gate now closes 7 cycles after the reference change. The output itself still leaves the range first, in 3 enabled cycles, because a detector at the reference rate cannot see a phase error below half a period. The bench's range rule averages the output over one lock window (64 cycles), because an 8-cycle average already read 1193.9 MHz in an undisturbed spread lock.
