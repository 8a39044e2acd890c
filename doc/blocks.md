# Blocks and ports

Every analog block is a hand-written SPICE subcircuit in cells/, one block a file, with the reason for each device size beside it. Every block has vdd and vss as its last two ports. The divider is a parent (cells/mmd.spice) that holds its four 2/3 cells and its two level shifters, so benches include it by path and take its leaf cells from the sign-off netlist.

| block | subcircuit | ports besides vdd and vss |
|---|---|---|
| beta-multiplier bias | bias | pd, nbias, pbias, vhold |
| tristate PFD | pfd | ref, div, enable, up, upb, dn, dnb |
| charge pump | chargepump | up, upb, dn, dnb, enable, hold, vhold, nbias, pbias, out |
| loop filter | loopfilter | in, vctrl |
| LC VCO core | vco | vctrl, b0 to b4, nbias, outp, outn |
| coil | coil | a, b, ct |
| CML 2/3 cell | cml23 | clkp, clkn, modinp, modinn, p, outp, outn, modoutp, modoutn, nbias |
| DCVSL 2/3 cell | dcvsl23 | clk, clkb, modin, p, out, outb, modout |
| divider | mmd | inp, inn, p0 to p3, div, nbias |
| CML-to-CMOS shifter (in mmd.spice) | cml2cmos | inp, inn, clk, clkb |
| CMOS-to-CML shifter (in mmd.spice) | cmos2cml | in, outp, outn |
| CML buffer | cmlbuf | inp, inn, outp, outn, nbias |
| TSPC divide-by-two | tspc2 | inp, inn, out |
| output buffer | outbuf | in, enable, clk_out |

## Changes from the plan's port table

The plan named a single bias output. The bias cell distributes two gate voltages instead: nbias is the gate of an nfet_01v8 diode of ten units (w = 2 um, l = 1 um each) at 100 uA, the same current density as the beta multiplier's own 10 uA unit diode, and pbias the gate of a pfet_01v8 diode (w = 4 um, l = 1 um) at 10 uA. The nbias diode is fed by its own tenfold copy of pbias, so that the kick-back of the mirror gates at start-up settles in nanoseconds and never enters the beta multiplier (doc/failures/vco-slow-settling.md). Each block mirrors them with the same device and a multiplier, so a block's current is read off its netlist. The pump, the VCO tail, the CML cells, the divider and the CML buffer therefore carry nbias (and the pump pbias) as a port.

The band code is five scalar ports (b0 is the smallest capacitor) and the divider word four (p0 sets the first cell), because SPICE has no buses. N = 16 + 8 p3 + 4 p2 + 2 p1 + p0.

The coil is its own subcircuit, placed across outp and outn beside the VCO core, so that it stays outside any drawn cell. Its centre tap ct is unused by the complementary core.

The PFD has an enable input, driven by the same signal as the pump's enable. While it is low both flops are held cleared, so the first edge after enable is paired with the next edge of the other input, whatever edges arrived while the loop was held.

The TSPC divide-by-two takes both outputs of the CML buffer (inp, inn), because its CML-to-CMOS stage loads the two sides equally.

## Divider timing

A division cycle starts at a rising edge of div, and the word on p0 to p3 sets the length of that cycle. The word may change from 0.5 ns to 2 ns after that edge and must then hold until the next rising edge. The divider-word logic is clocked by the same edge and reaches the pins about 0.9 ns after it through the co-simulation bridges and the kit's buf_2 drivers.
