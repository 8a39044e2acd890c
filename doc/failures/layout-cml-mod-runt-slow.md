# Layout: compact CML drawings miscounted at the slow corner on a runt of the second cell's mod output

## Symptom

The CML cells were drawn again so that their nets run shorter. Three of the new drawings miscounted at the slow corner (ss, 1.71 V, 125 C, 2.7 GHz): the four latches as cells two by two (commit 92c2e2f), two rows facing one channel with every port at the middle (commit 57ab93a), and two variants with the second cell's mod latch moved to the left. Words 21, 25, 29 or 30 each counted one more, and the first cell swallowed twice in those cycles. doc/layout.md (Attempts at the slow corner, attempts 9 to 12) gives each drawing and its run.

## Cause

In each cycle whose word set p0, cleared p1 and swallowed in cell 3 or 4, the second cell's mod output (mod2p less mod2n) rose a second time. The mod input from cell 3 fell about 0.08 ns after a rising edge of out2, and while both were high the second cell's mod latch began to flip. The same runt is on every drawing probed: +0.13 V of differential on the one-row drawing, which the first cell ignored, +0.27 V in the failing variants and -0.01 V in the drawing kept. The margin of that timing at the slow corner lies in the circuit, and it was not measured on the schematic.

## Fix

The drawing kept (commit 0c10063) puts the second cell's mod latch back at its right end, so the mod inputs from the CMOS-to-CML shifter reach it over a shorter path and fall 30 to 40 ps earlier, and it counts every ratio at tt, slow and fast. The divider bench at slow holds the case, because its ratio sweep contains words 21, 25, 29 and 30.
