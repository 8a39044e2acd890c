# Blocks bench: vctrl load spoilt by a leakage correction

## Symptom

The load on vctrl from the lock band's staircase (0.1 V steps of 25 ns) read 1.11 pF at 1.2 V between 2.12 pF at 1.1 V and 2.27 pF at 1.3 V at typical, and the other steps scattered by up to 0.4 pF about a smooth curve.

## Cause

The charge of each step was taken with the loop bench's step_capacitance, which subtracts the control source's mean current over a quiet window before the step as leakage. With plateaus of 25 ns that current is the tail of the step before and the tank's ripple, from -2.8 to +1.7 uA over 4 ns, which is worth up to 0.7 pF over a 25 ns plateau. The varactors' own leakage is a few picoamperes.

## Fix

The blocks bench integrates the source's charge over each plateau without a leakage term, so the tail that a step leaves is counted in the next plateau. On the same waveforms the loads fall smoothly from 3.07 pF at 0.40 V to 1.87 pF at 1.30 V, against 2.52 pF at 0.82 V from the loop bench's fit with 100 ns plateaus. A unit test gives known steps a ripple and a slow tail and must read their capacitance within 1 %.
