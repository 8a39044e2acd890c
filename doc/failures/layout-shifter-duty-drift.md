# Layout: the CML-to-CMOS shifter moves with the duty cycle

## Symptom

With the DCVSL and CML cells scaled, the extracted divider at the slow corner counted every ratio in steady state, but the divider testbench still found 9 ratios wrong. Every miss was the first cycle after a word change, and the div edges had moved: the cycle from 31 to 17 lasted 17.56 input periods. The phase of clk3 against the input clock wandered by up to half a period over a division cycle.

## Cause

Each side of the shifter is a capacitively coupled inverter whose input was biased by a 200 kohm resistor from its own output. That holds the input at the inverter's threshold only without a signal. While the output switches, the resistor centres the input on the mean of the output, which is vdd/2 at 50 % duty, while the inverter's threshold sits near 0.65 V at the slow corner. The input crossed the threshold 60 mV above the bottom of its 0.54 V swing, where it moved only 0.1 mV/ps, and every swallow cycle, which changes the duty of out2, shifted the crossing by tens of picoseconds. In the schematic the faster edges hid this.

## Fix

A replica inverter (a copy of the first inverter with its input tied to its output) now gives the threshold, and both 200 kohm resistors bias their inputs from it, so each input centres on the threshold whatever the duty. With it the extracted divider counts every ratio at the slow corner, at tt and at fast (divider testbench, runs listed in the layout document).
