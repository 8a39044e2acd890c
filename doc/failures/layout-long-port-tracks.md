# Layout: long input tracks in the first floorplan

## Symptom

The first drawing was a single row 912 um long. Its extracted netlist held 76 fF between inp and inn, and 45 fF between clk1p and clk1n and between mod2p and mod2n.

## Cause

Every cell brought its ports to columns at its right end, and the divider did the same, so the input pair ran the whole length of the row side by side, 0.3 um apart, before reaching the coupling capacitors at the left end.

## Fix

The divider's ports are now labelled on their own tracks where those are used, with no column. Each cell brings its ports out on the side of the cells they connect to, the CML tails sit in a second row above their latches, and the coupling capacitors and the dcvsl cells sit in a second row above the cml cells and the shifters. Tracks are 0.8 um apart. The cell is now 390 um by 90 um and each wire of the input pair is 8 um long.
