# Blocks bench: gmin stepping at every fast-corner grid run

## Symptom

At the fast corner the early readings of the blocks bench took 827 CPU seconds, three times their cost at typical. A session of five runs took 11 to 12 s for bands 0 to 3, about 18 s for bands 4 to 7 and 27 to 32 s for bands 8 to 31 (`signoff sim signoff/lysynth.toml blocks --corner fast`, commit f309d8d, schematic with the extracted divider).

## Cause

Whenever one of the two largest bank switches (bits 3 and 4) was on, Newton's method missed the operating point of the tank from its own start, dynamic gmin stepping failed, and true gmin stepping through the whole divider took about 5 s at every run. The tank alone, without the divider, failed the same way but cheaply (band 20). With every switch off, or with a first guess of 0 V at the switch nodes, it converged at once.

## Fix

Every tank deck of the bank (the probes, the grid sessions, the staircase and the divider delay) gives .nodeset guesses of 0 V at the ten switch nodes. A grid run of band 20 at fast read the same frequency to the last digit with and without them. Each operating point at fast still passes through dynamic gmin stepping, which completes in about 1 s: the divider alone on dc inputs, with its latches held at the state of spice.divider_state, does the same. The divider delay deck still falls back to true gmin stepping at fast, about 8 s once a run, because its TSPC flip-flop settles between states at the operating point (qb and dx at 0.73 V) and without the TSPC and the output buffer the deck needs only the dynamic gmin stepping of the others.
