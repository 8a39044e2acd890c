# Model: no lock after a slip during pull-in

## Symptom

In the band-step sweep of the model's cold start in spread mode, the target 10.0 MHz above the design-value plant's bands (place 7 of 10) never locked, and the search ran twice and failed. The loop itself settled in about 1 us.

## Cause

During pull-in from the search's residual (up to 16.5 MHz, plus the triangle's jump from its middle to its top on release) the PFD lost one ref edge. The loop then locked with each div edge paired, by count, with the ref edge one period earlier, so the running difference of div and ref edges stayed at 1 to 2 and every window read as a slip. The model's first lock rule, read from the plan, kept that difference across windows without clearing it.

## Fix

The model's lock detection now follows the logic's lock detector, which restarts whenever the sampled difference moves and then counts from the new value. The model sees a move as the phase error leaving half a reference period about its pairing, and pairs the edges afresh (`Loop.realign`). Every place of the sweep now locks in 24.2 to 24.7 us.
