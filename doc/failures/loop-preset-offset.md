# Whole loop at typical held lock for less than 1 us

## Symptom

The whole transistor run at typical (300 cycles) gave lock_us = 2.211 and hold_us = 0.83, so the hold row missed. The 32-cycle mean phase error fell from +1.0 ns through zero to about -450 ps at 1.2 us and then crept back towards its final -137 ps with a time constant near that of the R1 C1 zero (0.87 us). The behavioural loop at the same corner locked at 1.35 us with a static phase error of -48 ps.

## Cause

Not found yet. The first suspect was the preset: with the whole divider and output chain on the tank, and the varactors' charge at start-up, the VCO ran 13 MHz under the frequency that `lock_point()` found. A second attempt measured the tank over the last 40 cycles of the bench's own start run (2386.9 MHz), moved the preset by +81 mV and ran 280 cycles: lock_us = 2.341, hold_us = 0.50, final static phase error -182 ps. The offset of the preset is therefore not the cause. The static phase error of the transistor loop, two to three times the behavioural one, and its slow drift remain to be traced (pump output leakage, up and down pulse asymmetry under the modulator's large phase excursions, or the varactor load against the filter).

## Fix

None yet. hold_typical and hold stand in signoff/pending with the measured figure after two recorded attempts. The trim was not kept in the bench.
