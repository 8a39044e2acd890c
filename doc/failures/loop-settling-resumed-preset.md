# Loop bench: a resumed settling run from the 2400 MHz preset did not settle

## Symptom

With the logic resumed 2000 cycles after reset, the spread triangle's mean ratio is no longer 24. A settling run preset to the control voltage of 2400 MHz then had to pull the oscillator to the modulator's own mean frequency as well as take the 1 ns step. In a z-domain check of the loop on the typical test plant, with a script that was not kept, it locked at 2.15 us instead of 1.68 us, and its last two 100-cycle means differed by 16.0 ps, over the 15 ps bound, so the run would withhold lock and hold. Those figures have no run in the project behind them.

## Cause

The preset belongs to a loop that starts at reset, where the modulator's integrators hold zero and the mean ratio is 24. After the band search the modulator is running, and the ratio it asks for moves with the triangle.

## Fix

Each settling run presets the filter to the fitted lock voltage of 100 MHz times the mean ratio that the modulator's integrators hold at its start (lysynth/loop.py, start_hertz), so that the run starts near its own mean frequency and the step comes on top of the triangle's ramp. The whole run still starts the logic at reset from the 2400 MHz preset.
