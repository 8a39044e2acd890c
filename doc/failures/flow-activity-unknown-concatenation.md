# Flow: unknown outputs reported in every cycle of the window

## Symptom

The first gate-level run of flow/activity_bench.sv on the synthesised netlist reached lock and then failed with unknown outputs in 3174 cycles, which is every cycle of the window. The VCD of the same run held no x or z on any net of the netlist, and a display of the outputs in the cycles that were counted showed only 0 and 1.

## Cause

The bench tested `$isunknown` of one concatenation of all eleven output ports. Icarus 13 returned 1 for it from the cycle after the BAND read on, while each port on its own read as known. A short test on variables did not show the fault, so its exact trigger was not found.

## Fix

Each port is tested with its own `$isunknown`, as in the reset bench, and the bench names every port that was ever unknown. The same run then counted no unknown cycle.
