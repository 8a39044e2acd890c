# Divider: a load drop in the second CML cell miscounted at the slow corner

## Symptom

With the 85 mV load drop of the first cell applied to both CML cells, the divider testbench at the slow corner (ss, 1.71 V, 125 C, 2.7 GHz) counted one input period too many for words 21, 25, 29 and 30, and the later word changes then fell outside their window. Scratch runs on edited copies of the extracted netlist of commit e835dea, run with the divider testbench outside signoff, showed the same miscount with a 0.5 um bar (about three quarters of the drop) and with the clock centre lowered by 100 mV. With the drop in the first cell alone every ratio counted, with a delay to div of 1430 ps against 1453 ps without any drop.

A second cell at half the current with loads of twice the resistance (the sizes before the cells were doubled, 25 units of the cbias diode a tail and one bar a load) counted every ratio at typical (1243 ps to div, 4.30 mA), but at the slow corner div never rose within the 35 ns start run. The CML-to-CMOS shifter after it stayed low for about 40 ns, until its coupled inputs had moved from the operating point to the running mean of out2p and out2n.

## Cause

The cause of the miscount was not traced to a node. It depends only on whether the second cell has the drop, not on the drop's size or the clock centre, so it is more likely a timing change in the mod path from the second cell to the first than a lack of headroom. The half-current cell is held at a less balanced state by the operating point, and the step from that state to the running mean of its outputs is held on the shifter's inputs by their 40 ns coupling time constant.

Two later attempts at the half-current second cell (25 units a tail, one 2 kohm bar a load, every other device at half width) ran on the extracted divider. With a DC-coupled CML-to-CMOS shifter it counted every ratio at slow (976 ps to div, 3.87 mA) and at the crossing fast_hot, but that shifter could not switch at ss and -40 C (doc/failures/divider-dc-shifter-cold.md). With the coupled shifter again, on the compact drawing of the CML cells, div never rose in the start run at slow, as in the first attempt.

## Fix

The second cell keeps the doubled sizes with its loads on vdd, as its own subcircuit cml23second. A half-rate second cell needs a shifter that starts from any operating point within the start run first, and none was found that also switches at ss and -40 C. The second cell at the first cell's sizes stays in signoff/pending (divider-sizing).
