# Logic: a registered phase difference held the gate open a cycle longer

## Symptom

To take the count sampler's Gray decode and subtraction off the slip's path to the sequencer (0.09 ns of setup slack at the slow corner at the clock tree), the difference was registered. The logic bench then failed reference_change_fractional: the output gate stayed open one more cycle after the reference moved from 90 to 100 MHz, and the 64-cycle mean output reached 1200.704 MHz against the range's 1200.6 MHz.

## Cause

The register added a reference cycle between a slip and the gate.

## Fix

The register was taken out. The lock detector keeps the reference difference added to the free-running count of ref_clk, one ahead of each cycle, and compares the offset count with it, which changes exactly when the difference does. The subtraction left the path with no added cycle, every logic bench case passed again, and the path's slack at the clock tree rose from 0.09 to over 0.5 ns.
