# Loop run stalled at a reference edge

## Symptom

The behavioural loop stopped with "Timestep too small" at 34.4 ns, and after a first change at 3.009 us, each time at the end of a ramp of the reference PULSE source. The run ended without waveforms.

## Cause

The reference source drove the kit buffer's input through 50 ohm with nothing on that node but the buffer's gates, a time constant well under a picosecond. At the source's corner the step control could not resolve that node.

## Fix

A 5 fF capacitor (estimated wiring) is placed on the buffer input, as is a 5 fF on the input of the enable buffer. Runs of 300 cycles now complete.
