# CML buffer tail starved by the tank common mode

## Symptom

The first cut of the CML buffer drew 0.89 mA at the typical corner and 0.55 mA at the slow corner at its operating point, against the 1.5 mA that its tail mirror sets. The tail node sat at 87 mV (typical) and 58 mV (slow), so the tail transistor was deep in triode.

## Cause

The inputs sit on the tank, whose common mode is near vdd/2 (0.855 V at the slow corner). The input pair (nfet_01v8_lvt, w = 6 um) needed about 0.8 V of gate-source voltage to carry 0.75 mA a side, which left almost nothing for the long-channel tail mirror (w = 2 um, l = 1 um, m = 150).

## Fix

The input pair was widened to w = 16 um, which brings the tail node to about 0.15 V at balance and lets the large tank swing lift it further on every half cycle. The buffer now draws 1.54 to 1.62 mA in the output bench at the typical, slow and fast corners. The input capacitance rose from about 8 fF to about 20 fF a side, which the tank absorbs as a small fixed shift.
