# Layout: the extracted CML cells never swallow at the slow corner

## Symptom

With the DCVSL cells mended, a short run of the extracted divider at the slow corner still divided word 17 by 20 and word 18 by 16: the CML cells never swallowed, while words 20 and 24 counted correctly.

## Cause

Each CML cell is drawn as one row of its four latches, 154 um long, and its clock, output and mod wires run along most of it. Their drawn loads are 60 to 74 fF on the clock and output pairs, 54 fF on mod2p and mod2n and 31 fF on the swallow latch output q4p, against 1 to 3 fF in the first estimate. With 2 kohm loads the mod pair settled with a time constant of about 110 ps, and the mod signal from cell 2 no longer reached the mod latch of cell 1 within its 185 ps window at 2.7 GHz.

Removing the capacitances of the CML nets alone did not mend it either, because the mod signal of the CML cells starts at cell 3.

## Fix

Both CML cells were scaled by two at the same 0.5 V swing: each tail carries 500 uA (w = 4 um, l = 1 um, m = 25, 50 times the nbias diode), each load is two 2 kohm bars in parallel, and every switching device is twice as wide, drawn with fingers twice as tall so that the cell keeps its length. This halves every time constant of the drawn wiring. The divider draws about 4.7 mA against 2.2 mA before. With it, words 17 and 20 count correctly in the same short run.
