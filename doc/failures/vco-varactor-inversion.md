# VCO gain collapse at the top of the window

## Symptom

With the varactor source, drain and bulk all on vctrl, the band at code 16 moved only 8.6 MHz between 1.05 V and 1.25 V at the slow corner, against 25 MHz between 0.45 V and 0.65 V. The reach above vhold fell to about 27 MHz.

## Cause

The p+ source and drain on vctrl supplied holes to the channel, so a unit whose gate offset sat low (0.6 V) went into inversion once vctrl rose past about 1.1 V. Its capacitance then rose again and cancelled the falling capacitance of the other units. The slow corner moves the onset of inversion 0.2 V closer than typical, which is why the collapse showed there first.

## Fix

The varactor source and drain were tied to vss and only the n-well was left on vctrl. With the p+ regions at ground the gate can never invert the surface, so every unit follows the monotonic accumulation-depletion curve. The band at code 16 at the slow corner now moves 24 to 28 MHz in each 0.2 V step across the window. The source and drain junctions to the well add capacitance on vctrl, which the VCO bench reports.
