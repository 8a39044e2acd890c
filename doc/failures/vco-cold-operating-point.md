# VCO: the operating point needed gmin stepping at the fast corner

## Symptom

At the fast corner (-40 C) a VCO bench deck took 7.5 s against 3.7 s at typical, and the bench took 1,054 CPU seconds against 539 (`signoff sim signoff/lysynth.toml vco`, commit f309d8d, extracted divider). In 129 of its 132 tank decks ngspice's log showed dynamic gmin stepping fail and true gmin stepping, or source stepping, complete. The operating point took about 3 s a point, more than the 7.25 ns transient after it. The blocks bench's early readings at fast showed the same: a session of five runs took 11 to 12 s for bands 0 to 3 and 27 to 32 s for bands 8 to 31 (`signoff sim signoff/lysynth.toml blocks --corner fast`, same commit).

## Cause

Newton's method from ngspice's default start (every node at 0 V) fails on the VCO whenever a bank switch is on, most often one of the two largest (bits 3 and 4). The VCO core alone with its coil and bias cell converged at once for code 0 and needed gmin stepping for codes 1, 8, 13 and 16. At typical and at slow, 2 of the 132 tank decks needed gmin stepping. With the divider on the tank, true gmin stepping then ran through the whole divider.

## Fix

Every deck that holds the VCO (the VCO, pump, output, blocks and loop-gain benches and the divider delay deck) sets a .nodeset of 0 V on each bank switch's inverter output and switch nodes (bb0 to bb4, s0p to s4n) with `vco.bank_nodeset()`. Newton's method converges from there for every code, on or off, and the tank frequencies read the same to 0.01 MHz. At the fast corner the operating point now takes about 1 s a point, the short dynamic gmin stepping that the divider's held latches need on their own. The divider delay deck of the blocks bench still falls back to true gmin stepping at fast, about 8 s once a run, because its TSPC flip-flop settles between states at the operating point (qb and dx at 0.73 V).
