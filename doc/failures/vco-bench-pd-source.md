# VCO bench: the staircase run stopped on the pd source

## Symptom

Once the CML bias hung on pd beside the bias cell, the blocks bench at tt (`make model-typical` at commit 2eb6163) stopped in the VCO's staircase run. ngspice reported a time step too small at 70 ns, at the control voltage's third step, with "trouble with node vpd#branch".

## Cause

The deck drove pd straight from an ideal 0 V source, whose branch current takes the gate currents of both bias cells' power-down switches. The 0.2 V step on vctrl left Newton's method no convergence on that branch current. The same deck with cmlbias's pd tied to ground ran to its end, as did the deck with 100 ohm between the source and pd.

## Fix

The VCO bench's common part drives pd through 100 ohm, as the benches drive vctrl and the word pins, and its power-up run pulses the source behind that resistor.
