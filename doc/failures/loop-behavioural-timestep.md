# Behavioural settling run stopped on a too small timestep

## Symptom

Once the behavioural PFD took the new enable input (an inverter and an OR gate in front of its reset), the settling run of the two-run form stopped at 2.23 us at the slow corner and at 2.21 us at the fast corner with "Timestep too small", naming the digital supply's branch, while the behavioural oscillator's output sources carried currents near 1e9 A.

## Cause

Not found. The same 300-cycle runs with the earlier behavioural PFD had completed at both corners (471,694 and 472,930 accepted points).

## Fix

The behavioural PFD keeps the enable port but does not model it, as before. The transistor PFD, which every transistor run uses, does model it. The behavioural settling run therefore pairs the PFD's edges from its start, which gave the intended pairing at both corners.
