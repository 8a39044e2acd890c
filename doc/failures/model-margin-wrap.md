# Model: a phase margin past -180 degrees read as a large positive one

## Symptom

`model.linear.phase_margin` returned 180 degrees plus the angle of G at crossover. The angle comes from `np.angle`, which lies in (-180, 180], so a loop whose phase had passed -180 degrees at crossover, an unstable loop, read a margin near 360 degrees. The loop_margin row would have passed it.

## Cause

The angle was taken as it came, without folding it to the range that a margin can have. No plant of the project reached that range, so no run showed it. It was found while narrowing the loop for the quantization study, where a scaled loop with a small margin had to be told apart from an unstable one.

## Fix

The margin is folded to -180 to 180 degrees (model/linear.py). tests/test_model.py gives a second-order loop a PFD delay that takes 30 and 5 degrees more than its margin, and reads -30 and -5 degrees. The old code fails both cases.
