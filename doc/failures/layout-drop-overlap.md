# Layout: half-overlapping vias where two rows met one track

## Symptom

After the second row of parts was added above the channel, DRC reported via.1a_b (a via longer than 0.15 um) in the CML-to-CMOS shifter and m1.2 (metal 1 spacing) beside the first coupling capacitor.

## Cause

A drop from the lower row and one from the upper row reached the same track 0.03 um and 0.39 um apart. They were on one net, so the script's clash check let them pass, but their vias merged into one oversized cut in the first case and left a 0.13 um notch of metal 1 in the second.

## Fix

The check now also refuses two drops of one net on one track unless they sit at exactly the same place, and the parts concerned were moved by hand (the shifter's transistor row starts 9 um in, the first capacitor 2 um in).
