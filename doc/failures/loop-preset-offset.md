# Whole loop at typical held lock for less than 1 us

## Symptom

The first whole transistor run at typical (300 cycles) gave lock_us = 2.211 and hold_us = 0.83, so the hold row missed. The 32-cycle mean phase error fell from +1.0 ns through zero to -450 ps at 1.2 us and then crept back towards its final -138 ps with the slow time constant of the R1 C1 zero (0.87 us). The behavioural loop at the same corner locked at 1.35 us.

## Cause

The preset was not the lock point. With the whole divider and the output chain on the tank, and with the varactors' charge moving vctrl by 40 to 85 mV while the tank starts, the VCO ran about 13 MHz below the frequency that `lock_point()` had found with one divider cell and a lightly loaded CML buffer. The loop had to absorb a frequency step as well as the 1 ns phase step, and the integrating capacitor's share of that step settles slowly.

## Fix

Not in place yet. The candidate fix measures the tank frequency over the last 40 cycles of the bench's own start run, with the pump off, moves the preset vctrl once by the error divided by the gain, and runs the start again. Its whole transistor run at typical had not finished when this was written, so hold_typical and hold stand in signoff/pending with the measured 0.83 us.
