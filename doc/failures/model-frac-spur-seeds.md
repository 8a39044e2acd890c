# Fractional tone above the -50 dBc budget in three start states

## Symptom

With the worst-sample pump mismatch (-2.16 %), the model's largest fractional tone at 90 MHz, N = 26.667, on the design-value plant reads -50.3, -49.5, -48.3, -50.8 and -50.9 dBc at the 1.2 GHz clock for the five LFSR seeds and integrator start states of the fractional-spur test. The plan budgets -50 dBc over five seeds, and the specification's row is -40 dBc.

## Cause

The tone sits at 30 MHz, fref/3, because the word 87381 / 2^18 lies 1.3e-6 from 1/3 and the single-bit modulator's output keeps much of a period-3 pattern. Its level hardly moves with the pump mismatch (-50.30 dBc at 0 %, -0.05 % and +4 %), so it comes from the modulator and the loop's attenuation at 30 MHz, not from the pump. The dither at one LSB of the 18-bit input word shifts the level by about 2.6 dB between start states.

## Fix

None yet. The row keeps about 8 dB of margin. The test of each seed against -50 dBc stays in and failed for seeds 1 and 2, as listed misses. Lowering the tone needs a change to the loop filter or to the modulator, and neither was tried here.

With the products registered three times and the second and third integrators cut to steps of 2^-12 (doc/logic.md, Modulator), the five seeds read -49.8, -48.7, -48.5, -50.9 and -51.0 dBc (`python3 -m pytest tests/test_model_spectrum.py`, model), so seed 0, the product's own LFSR seed from zero states, moved from -50.3 to -49.8 dBc and is a listed miss as well. This is a regression of 0.5 dB against the plan's budget, with 9.8 dB left to the specification's -40 dBc. With the full-width integrators and either product latency the five seeds from zero states gave -50.7 to -47.9 dBc (model, the same test plant, run once), a spread between seeds larger than the regression. More fractional bits in x2 and x3 together with the prefix sums, which now set their timing (doc/failures/flow-integrator-mapping.md), were not tried.
