# Divider: first CML cell without tail headroom

## Symptom

With the clock taken from the tank at vdd/2, cell 1 of the divider did not switch at typical. Its differential output stayed within 30 mV, cell 2 never toggled, and div rose at random intervals (2 to 33 input cycles at N = 16).

## Cause

The clock pair sat between a tank common mode of 0.9 V and a tail mirror that needs about 0.2 V across it. The operating point put the tail node at 0.06 V, so the mirror was deep in triode and the pair carried about 100 uA of its 250 uA.

## Fix

The clock pairs were changed to wide low-threshold devices (nfet_01v8_lvt, 4 um), and both CML cells now take their clock through 0.5 pF MIM capacitors, re-centred by a resistive divider inside mmd (1.3 V at 1.8 V). The tail node then sits near 0.3 V at typical and at the slow corner.
