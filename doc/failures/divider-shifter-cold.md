# Divider: the CML-to-CMOS shifter stopped at the slow, cold crossing

## Symptom

`make crossings-blocks` at commit 13be7e8 stopped at slow_cold (ss, 1.71 V, -40 C, resistors and capacitors high): in the blocks bench's divider delay deck the first cell divided, but the shifter output clk3 stayed between 1.53 and 1.72 V, so out3 and div never moved. A scratch run of the same deck (lock band region, code 14 at 0.85 V, extracted divider, commit 86718c1) showed the second cell toggling over 1.10 to 1.71 V and the shifter's coupled input ta swinging 0.59 to 1.15 V around the replica's threshold of 0.79 V, while the first inverter's output tb never rose above 0.87 V.

## Cause

Each side of the shifter is a capacitively coupled inverter held at its own threshold. At ss and -40 C the standard-threshold devices leave 1.71 V only a little above Vtn plus |Vtp|, so near its threshold the inverter carries almost no current, and 0.3 V of input swing could not slew its output across the second inverter's threshold within a half period at 570 MHz.

## Fix

The first inverter of each side and the threshold replica are low-threshold devices (nfet_01v8_lvt, and pfet_01v8_lvt at its shortest length of 0.35 um, 4 um wide to keep the pmos to nmos strength). In the scratch run with the extracted netlist edited that way, the deck divided at slow_cold with a delay of 1.51 ns, and at tt with 1.17 ns against 1.19 ns before. The drawn divider with the change (commit after 86718c1) divided in the same deck at slow_cold with a delay of 1.32 ns, and `signoff run signoff/mmd.toml` passed (DRC, LVS, and divider_count_extracted at tt, slow and fast, with delays to div of 1088, 1333 and 911 ps against 1172, 1453 and 974 ps before).
