# The kit's poly resistor ignores m

## Symptom

With the extracted divider's parallel devices merged into one line each with m set, the divider testbench at tt counted word 17 as 18, 19 as 18 and 31 as 30, and the CML outputs swung about 1 V instead of 0.5 V. The same layout extracted without merging counted every ratio.

## Cause

ngspice multiplies a kit transistor by m (two fingers of nfet_01v8 with m = 2 drew twice the current of one), but sky130_fd_pr__res_high_po_0p35 ignores both m and its own mult parameter: a 1 um bar measured 1958 ohm alone, with m = 2 and with mult = 2. The merged netlist therefore had 2 kohm CML loads instead of 1 kohm, and so did the schematic, which wrote each load as l = 1, m = 2.

## Fix

layout/merge.py merges transistor fingers only and leaves resistors and capacitors as Magic lists them. Each CML load is written in cells/cml23.spice as two resistors of l = 1 between the same nets, so the schematic simulates 1 kohm too, and LVS merges the pair against the two drawn bars.
