# Model: MASH fractional spur read as the reference tone

## Symptom

A trial of the first, uncommitted MASH search (model, on the plant file of CI run N at tt, before commit 04ab468) read the largest spur at -81.0 dBc at 90 MHz with the benched mismatch, 24 dB below the highest floor's bound, while the CIFB read its fref/3 tone at -50.5 dBc.

## Cause

The largest-spur search looks at every bin up to half the 360 MHz sample rate. The MASH leaves no fractional tone above its floor, so the one bin that passed the 15 dB test was the pump's ripple at the reference frequency, which is not a fractional spur and says nothing of the tones that the floor can hide.

## Fix

The MASH's search leaves out every bin within five bins of a multiple of 90 MHz, the main lobe of the flat-top window. With no tone left, it returns the highest floor plus 15 dB, as frac_spur does, and the same run reads -57.6 dBc as a bound. The CIFB's search is unchanged, because its fref/3 tone is the largest.
