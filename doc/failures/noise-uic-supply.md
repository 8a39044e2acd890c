# Noise: the kick run's tank died after a warm start

## Symptom

The kick run starts from the settling run's final state with `uic`, every net given by `.ic` and the coil currents by `alter`. In its first version the differential swing fell from 0.93 V to 4 mV within 40 ns (typical, band 14 at 0.82 V). nbias sank from 0.76 V to 0.60 V over the same time, and pbias started at 2.31 V instead of 0.54 V.

## Cause

The `.ic` list left out the nets driven by sources (vdd and the control-voltage source). With `uic`, ngspice starts a capacitor from the initial values of its two nets and takes 0 V for a net without one. The bias cell's 0.8 pF decoupling capacitor from pbias to vdd therefore started at 0.54 V instead of -1.26 V, which put pbias 1.8 V too high, turned the pbias mirrors off and let the tail current collapse.

## Fix

`.ic` gives every net of the settled state, the supply and the source nets too. The kick run now starts within 0.01 % of the settled period and swing, and the first kick comes after 5 cycles.
