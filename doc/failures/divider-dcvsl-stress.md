# Divider: DCVSL latch nodes below vss and the shifter output above vdd

## Symptom

On the extracted divider at the fast corner (ff, 1.89 V, -40 C) the inner nodes of the third cell (x3) fell to about -0.55 V and the CMOS-to-CML shifter's output mod3p rose to 2.04 V, so up to 2.47 V stood across a device, against the kit's 1.95 V for its 1.8 V devices. The divider testbench reads the largest voltage across any terminal pair of any divider MOSFET over its division cycles (`divider_device_stress_v`). Before the fix it read 2.310 V at tt, 2.133 V at slow and 2.465 V at fast, each time between q4p, the low side of x3's swallow latch, and vdd.

A scratch copy of the fast deck that wrote every MOSFET net of the divider (commit 20e4192, extracted) gave the lowest levels in the table below. Every inner node of x3 went below -0.3 V, and those of x4, which runs at half the rate, down to -0.32 V.

| node of x3 | lowest level (V) |
|---|---|
| q4p, swallow latch low side | -0.575 |
| m3, series node of the mod latch | -0.533 |
| x4, foot drain of the swallow latch | -0.513 |
| o and ob, slave outputs | -0.464, -0.451 |
| x1, foot drain of the master | -0.448 |

## Cause

Each DCVSL latch holds its high side through its cross-coupled PMOS load, but nothing holds its low side once the pull-down tree is off. The low output, the series nodes and the foot drains then float. Every falling gate of the tree (o, ob, q3n, q4p, p) and every falling clock on a foot injects channel and overlap charge into them, and the nodes step down at each edge until the drain junctions clamp them. At the fast corner the junctions only begin to conduct near -0.5 V. For example, q4p sat at -0.43 V while clk3 was high, because its only path to vss, xn4c, was off with q3n low. At the next falling edge of clk3 the master's source node x1 fell, and xn1d's gate capacitance took q4p to -0.575 V.

mod3p was lifted by its complement. The shifter makes mod3n with one inverter and mod3p with a second, so mod3n rises while mod3p is still high, and the two run side by side to the second CML cell with 8.6 fF between them. The 2 um PMOS of the second inverter could not hold mod3p at vdd against that.

## Fix

Every latch of dcvsl23 has a pair of cross-coupled 0.42 um NMOS keepers on its outputs, so the low side is held at vss whatever the tree does. Every foot drain has a 0.42 um by 0.5 um NMOS to vss gated by the opposite clock, so it is held while its foot is off. The output inverters of each cell went from 2 um to 4 um PMOS, because out3b rose to 2.02 V while out3 rose beside it, and the shifter's second inverter went from 2/1 um to 8/4 um. On the drawn fix at fast mod3p peaks at 1.945 V and out3b at 2.003 V. The figures before and after are in the divider section of doc/blocks.md (Device stress).

The series nodes m1, m3 and m4 are still the worst points. At tt and fast the stress stays above 1.95 V, between the output and the series node of the mod and swallow latches, so the rating is still exceeded at those corners.

The sizes were chosen in trials on edited copies of the fast-corner extracted netlist. The keepers are left at minimum width, because 1 um keepers with vdd-gated holds on every inner node, and 0.7 um keepers with 0.15 um long foot holds, made the divider miscount. Holds on the series nodes were tried as well. With the 2 um output inverters, holds gated by vdd brought those nodes up by about 0.15 V. With the 4 um output inverters, every such hold, gated by vdd or by the opposite clock, made the divider miscount at fast, so they were left out.
