# VCO bench: the pushing run's operating point failed at the fast corner

## Symptom

At the fast corner the VCO bench and the blocks bench stopped in their pushing run for over ten minutes of CPU each (`signoff sim signoff/lysynth.toml vco --corner fast`, commit 3aeb48f). ngspice's operating point failed gmin stepping and source stepping and fell back to a transient operating point.

## Cause

The pushing deck tied the band bits straight to the rails. With the new VCO's bias nodes at -40 C, Newton's method did not converge from that start, even with code 0 and with a .nodeset on the tail bias nodes. The bank sweep's tank, whose bits come through 10 ohm from sources (`banded_tank()`), converged by source stepping in about 3 s for code 0 and for the lock band.

## Fix

The pushing run takes its band through `banded_tank()`'s sources, as the bank sweep and the stress runs do.
