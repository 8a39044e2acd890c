# Loop: the filter was sized on the pump's dc current

## Symptom

Every model row ran on the pump's dc currents, while the loop bench's transistor run showed that the pump puts 0.83 to 0.85 of that charge into the filter. On the committed typical plant the loop then crossed over at 0.82 MHz with 64.4 degrees instead of 0.97 MHz (Release 4 review), under the plan's 1 MHz, and the peaking rows read 0.15 to 0.18 dB lower than on the measured gain.

## Cause

The filter's derivation took fc = Icp R1 Kvco / (2 pi N) with Icp the dc current of the pump's sources. In the loop, each pump pulse lifts node `in` by tens of millivolts, and the pump's output and switch nodes follow it and keep part of the pulse's charge, more so near the top of the window where the up source loses headroom. Only the plant of model_agreement took the measured gain.

## Fix

The pump bench measures the charge gain into the filter at 0.45, 0.85, 1.05 and 1.25 V (div 500 ps late and early), and every plant takes the dc curves times that ratio. The model refuses a plant without it (tests/test_model.py). The up and down sources are mirrored by 5 instead of 4 (124 uA at typical), so the loop crosses over at 0.988 MHz with 64.2 degrees at tt on the measured ratios of 0.80, 0.81, 0.81 and 0.76 (loop-gain bench, CI run AI). At 0.85 V the ratio read 0.813 at tt on 125 uA against 0.831 on 100 uA (pump bench at tt, `signoff sim signoff/lysynth.toml pump --corner tt --samples 0` on the working tree before and after the change of the mirror). Up switches widened from 6 to 8 um lowered it further, to 0.799, 0.818 and 0.797 at 0.85 V and 0.742, 0.697 and 0.757 at 1.25 V at tt, slow and fast (pump bench on a scratch copy of commit 0b3fdbd), so the charge is lost to the capacitance of the switch and cascode nodes rather than to the switches' on-resistance, and the switches keep their size.
