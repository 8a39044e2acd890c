# VCO: the operating point needed gmin stepping at the fast corner

## Symptom

At the fast corner (-40 C) a VCO bench deck took 7.5 s against 3.7 s at typical, and the bench took 1,054 CPU seconds against 539 (`signoff sim signoff/lysynth.toml vco`, commit f309d8d, extracted divider). In 129 of its 132 tank decks ngspice's log showed dynamic gmin stepping fail and true gmin stepping, or source stepping, complete. The operating point took about 3 s a point, more than the 7.25 ns transient after it.

## Cause

Newton's method from ngspice's default start (every node at 0 V) fails on the VCO whenever a bank switch is on. The VCO core alone with its coil and bias cell converged at once for code 0 and needed gmin stepping for codes 1, 8, 13 and 16. At typical and at slow, 2 of the 132 tank decks needed gmin stepping. The divider's latches, held at their resolved state by .ic, still need a short dynamic gmin stepping at the fast corner.

## Fix

Every deck of the VCO, pump and output benches that holds the VCO sets a .nodeset of 0 V on each bank switch's inverter output and switch nodes (bb0 to bb4, s0p to s4n). The first solution with those nodes held is close to the final one, and Newton's method converges from it for every code, on or off. The solutions agree with the stepped ones (the tank frequencies read the same to 0.01 MHz), and at the fast corner the operating point now takes about 1 s a point, which is the divider's dynamic gmin stepping.
