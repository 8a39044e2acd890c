# Divider: the first CML cell's nodes rose above vdd at the fast corner

## Symptom

The VCO bench's vco_device_stress row read 1.957 V at the fast corner (ff, 1.89 V, -40 C), above the kit's 1.95 V (`signoff sim signoff/lysynth.toml vco --corner fast` at commit e835dea, extracted divider). Over whole division cycles (a scratch copy of the stress runs keeping 13 ns, at least 24 tank cycles, extracted netlist of commit e835dea) the worst point read 1.962 V, on the gate and drain of the hold pair of x1's mod latch against the substrate.

## Cause

When both outputs of a latch rose together during a clock transition, the latch's tail nodes (d3, h3) and the neighbouring tracks coupled into its outputs, and mod1p and mod1n rose 40 to 70 mV above vdd while their loads held them at vdd. With the loads' top lowered, the next node over the limit was the p inverter's output pb, which sat at vdd behind a 0.84 um PMOS and was lifted 73 mV above it through the 12 um swallow device d4c (1.963 V, scratch run on an edited extracted netlist).

## Fix

Each latch of the first cell (cml23) hangs its loads from a node of its own (common1 to common4), tied to vdd through one 5.73 um wide, 1 um long bar of the loads' material (res_high_po_5p73, 110 to 150 ohm over the corners). The drop is about 85 mV at every corner, because the tail current follows vdd over the load bar's resistance. The p inverter's PMOS takes its source from common4, so pb rests at the same lowered level. On the drawing of commit 490fd61 the row reads 1.922 V and the whole-cycle scratch run 1.923 V at worst, on the mod latch device whose gate is mod2n from the second cell. The second cell's loads stay on vdd (note "Divider: a load drop in the second CML cell miscounted at the slow corner").
