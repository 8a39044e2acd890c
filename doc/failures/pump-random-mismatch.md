# Charge pump: random up/down mismatch

## Symptom

Over the 10 fixed-seed mismatch samples at typical, the up/down mismatch at vhold ranged from -4.8 % to +8.4 % (sigma 4.0 %), while the nominal pump was within 0.3 % over the whole window.

## Cause

The down current passes through two mirrors (the PMOS copy into the NMOS reference, then the NMOS reference into the down source), and the NMOS reference was only 10 um x 1 um. Its threshold mismatch dominated the ratio of the down current to the up current.

## Fix

Every mirror and source device was lengthened to l = 2 um at the same W/L (PMOS 80 um, NMOS 20 um), which quadruples the gate area without costing headroom. The mismatch at vhold now ranges from -2.4 % to +2.3 % (sigma 1.4 %) over the same 10 samples, and the nominal mismatch stays within 0.31 % at every corner.
