# Noise: a kick on a zero crossing spoiled the ISF fit

## Symptom

At the slow corner the ISF fit left a residual of 0.035, ten times that at typical, and the worst sample lay 0.076 off the fitted curve, 15 % of its amplitude. Its crossings after the kick seemed to drift by 90 fs a cycle.

## Cause

The kicks are placed from the settling run's period, so their phase in the kick run is only known afterwards. That kick's centre fell 0.2 ps after a rising crossing, inside its own 10 ps pulse. The crossing was counted as undisturbed, although the first half of the pulse had already moved it, and it bent the straight line through the crossings before the kick.

## Fix

A crossing counts as before a kick only if it comes before the pulse starts, and the first crossing inside or after the pulse is among those skipped. The slow corner's residual fell to 0.004, and a unit test covers a kick on a crossing.
