# Divider: second CML cell followed its clock at the slow corner

## Symptom

At the slow corner (ss, 1.71 V, 125 C) and 2.7 GHz the whole chain counted 9 to 12 cycles for N = 16 and gave no regular output for N = 31, while cell 1 alone divided by 2 and 3 correctly. With cells 1 and 2 alone, cell 2 toggled at the rate of its clock instead of dividing it.

## Cause

Two things added up in cell 2. Its clock, coupled from cell 1 onto a 1.1 V centre, left its tail node near 0.16 V, so the tail mirror starved. With that fixed, its latches still held only about 0.2 V of differential swing: at 125 uA the 2 um hold pairs and 3 um slave data pair ran with about 0.3 V of overdrive, so they did not steer fully and the hold loop gain was barely above one.

## Fix

The clock centre was raised to 1.3 V and the coupling capacitors of cell 2 enlarged to 0.5 pF. The hold pairs and the slave data pair were widened to 4 um. Cells 1 and 2 then divide by 4 and 7 at every corner, and the chain counts 16 and 31 at 2.7 GHz at tt, slow and fast.
