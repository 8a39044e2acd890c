# Model: fractional tone read 2.4 dB high

## Symptom

The first fractional-spur runs read the tone at 30 MHz (fref/3) at -47.9 dBc on the design-value plant with the default seed, and the five seeds gave -46.0 to -48.7 dBc.

## Cause

The oscillator's phase was sampled only at div edges, once per 90 MHz reference period. The pump's charge packets repeat the modulator's period-3 pattern, so vctrl also carries a component at 60 MHz, which folds onto 30 MHz when sampled at 90 MHz and added to the tone.

## Fix

The loop records the oscillator's cycle count four times a reference period, exactly integrated between events, and the spectrum is taken at 360 MHz. The same runs now read -50.3 dBc with the default seed and -48.3 to -50.9 dBc over the five seeds.
