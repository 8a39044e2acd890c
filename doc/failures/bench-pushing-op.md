# Benches: the pushing run's operating point stalled once the DCVSL cells had keepers

## Symptom

`make model-typical` at commit 5bae7a9 (the blocks bench at tt) stayed in its pushing run for over 20 minutes of CPU, where run AC had spent 88 s on it. A copy of the deck run outside the bench printed dynamic gmin stepping, true gmin stepping and source stepping, then fell back to a transient operating point.

## Cause

`vco.pushing()` read the tail's operating current with a plain `op` before its transient. A plain `op` ignores the divider's `.ic`, so every latch of the divider starts at its metastable point (`spice.divider_ic`). The old DCVSL latches still converged. With cross-coupled keepers under each latch's PMOS loads they no longer did.

## Fix

The tail current is read from the first point of a one-step transient, whose operating point holds the divider's latches at the `.ic` state. On the deck of run AC, before the keepers, both ways read 2.715040 mA. The new way took 1.8 s on the stalled deck.
