# Blocks bench: bank frequencies read low on a fast staircase

## Symptom

The first blocks bench read each band on its own control-voltage staircase (0.45 to 1.25 V in 0.2 V steps, 30 ns at the first level and 12 ns at each of the others). In band 14 at typical it read 1.7, 3.8, 5.1, 5.4 and 4.6 MHz below a staircase with a 100 ns start and 60 ns plateaus, and the slope from 0.45 to 0.65 V came out 7.5 % low. The 32 bands took about 400 CPU seconds in decks of four tanks.

## Cause

A step of vctrl moves the varactor gates through the varactors' own capacitance, and the gates return to their tap voltages through the 4 kOhm gate resistors in about 20 ns. About a tenth of each step's frequency change arrives that slowly, so a 12 ns plateau reads behind, and the lag builds up over the first steps, which bends the curve. The start from rest adds a drift of its own for the first 100 ns (failure note "VCO: frequency drifted for a microsecond after start").

Decks of ten tanks on one bias cell cost 1.6 times the CPU of the same tanks run alone and settled more slowly, because every tank's mirror gates load the shared nbias.

## Fix

Every band and grid voltage is now a separate run of 4.5 ns at a fixed vctrl. It starts with the tank's common mode and tail voltage set to those of three probes (bands 0, 16 and 31, 60 ns each on their own bias cell), interpolated over the band code, and is read over whole periods from 2 to 4.5 ns. Setting up a tank's kit devices costs about a second, more than such a run, so one tank serves four bands: its band bits and vctrl are sources that the session alters between its 20 runs. At the three corners these readings lie -0.2 to +3.0 MHz from the probes and from the lock band's staircase of 15 ns plateaus, both of which sit a little below the settled values, and the bench prints those differences at every corner. The 160 grid points now take about 140 CPU seconds, and the block runs of the bench 250 to 310.
