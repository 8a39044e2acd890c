# Whole loop at typical held lock for less than 1 us

## Symptom

The whole transistor run at typical (300 cycles, Release 1) gave lock_us = 2.211 and hold_us = 0.83, so the hold row missed. The 32-cycle mean phase error fell from +1.0 ns through zero at 0.71 us to about -450 ps at 1.2 us and then crept back towards its final -137 ps. The designed loop (R1 9.78 kOhm, C1 91 pF, Icp R1 0.952 V, 160.5 MHz/V) crosses zero at 0.47 us, undershoots to -162 ps and locks near 1.0 us, so the response looked like half the loop gain. A second run with the preset trimmed by +81 mV locked no sooner (lock_us = 2.341, hold_us = 0.50 in 280 cycles).

## Cause

The loop gain was as designed. Three runs outside the benches at typical, on the schematics of Release 1, measured its parts:

| quantity | run | result |
|---|---|---|
| pump gain | PFD and pump, output held at 0.846 V by a source, ref and div offset by -400 to +400 ps, charge over 10 cycles | 104.6 uA between -100 and +100 ps, 98.9 uA between -400 and +400 ps, 3.2 fC a cycle at aligned inputs |
| VCO gain | whole chain on the tank (divider at N = 24 with the PFD as load, CML buffer, TSPC, output buffer into 200 fF), vctrl stepped by 20 mV at 150 ns | 3.5 MHz at once, about 175 MHz/V |
| VCO at a fixed vctrl | the same chain held at 0.846 V for 1.5 us | 2383.4 MHz over the first 100 ns, 2394.0 MHz at 400 ns, 2399.7 MHz at 1.4 us |

The tank's frequency at a fixed control voltage rose by 16 MHz over about 1 us after it started, because the varactor gate bias and the bias cell's nbias settled slowly (doc/failures/vco-slow-settling.md). The whole run enabled the pump 40 ns after the start, so the loop had to track a frequency ramp of about 40 MHz/us decaying with a time constant near 350 ns. A type-II loop with a 1 MHz crossover follows a ramp of that rate with an error of the order of a nanosecond, which gave the deep undershoot and the slow creep that looked like a weak, under-damped loop. The trimmed preset changed only the start frequency, not the drift, which is why it did not help.

## Fix

The VCO's bias paths now settle within 100 ns of the tank's start to within 0.43 MHz at every corner (doc/failures/vco-slow-settling.md). The loop bench moved to the specification's two-run form at every corner (doc/loop-run.md). Its oscillator fit reads steady frequencies on the loaded tank after 150 ns, and its transistor run lets the tank settle for 150 ns with the pump off before the reference is aligned. The filter was not resized, because the measured pump and VCO gains are those it was designed for.
