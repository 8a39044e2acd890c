# Divider: a DC-coupled CML-to-CMOS shifter could not switch at ss and -40 C

## Symptom

The coupled CML-to-CMOS shifter centres its inputs on their running mean, so its crossing moves with the duty of the second CML cell's output, which p1 sets. It was replaced by a DC-coupled shifter: two lvt NMOS followers on four cbias units each, then on each side an lvt NMOS pair whose drains meet a PMOS mirror, followed by the two inverters of the old shifter. On the schematic at the slow corner the word-dependent delay of p1 fell from -2.40 to -0.53 ps and the divider counted every ratio. On the extracted divider the crossing fast_hot (ff, 1.71 V, 125 C, passives low) counted every ratio, where the coupled shifter had miscounted 14.

At slow_cold (ss, 1.71 V, -40 C) div never rose in the start run of the divider testbench. clk3 and clk3b rose only to 1.2 and 0.95 V, in pulses of about 400 ps in a period of 1.5 ns, and the third cell never toggled.

## Cause

The second cell's output swings about 0.45 V on the extracted divider at slow_cold. The followers shift it down by 0.8 V, so the pair's gates swing from 0.41 to 0.85 V. The PMOS mirror then needs 1.2 V of gate drive, and the output node ramped for 500 ps each way between 0.08 and 1.16 V without settling. A standalone deck driven by the extracted divider's own out2p and out2n reproduced these levels.

Stronger sizes (followers on two units at twice the width, pairs and mirrors at 4 um) switched fully at slow_cold, but they drew 1.4 to 1.7 mA at fast against 0.3 to 0.45 mA at slow_cold. Each pair's gate drive goes as vdd less two thresholds, so such a shifter's current cannot track its bias. A PMOS input needs more than the 0.36 vdd of CML swing at ss and -40 C (5 uA from a 4 um lvt PMOS at 0.61 V), and an NMOS pair with PMOS diode loads has no room under a 1.47 V input common mode.

## Fix

The coupled shifter stays, and the word-dependent delay that it leaves is fitted and applied in the model. A DC-coupled shifter would need a larger swing at the second cell's output than its CML stack allows at 1.71 V.
