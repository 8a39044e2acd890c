# Divider layout

The divider (subcircuit mmd of cells/mmd.spice) is drawn by layout/mmd.py on klayout.db, with every device of mmd, of its two cml23 cells, its two dcvsl23 cells and its two level shifters at its schematic size. `make layout` writes build/layout/mmd.gds, which is not committed, and the LVS schematic build/layout/mmd.spice. The coil and the VCO are outside the cell. The layout is judged by layout/mmd.toml, which includes the locked limits of the divider and runs the divider testbench on the extracted netlist. The configuration stays beside the script until CI runs it with the others in signoff/, because its divider row does not hold yet.

The devices are drawn directly on the kit's layers, because the kit's KLayout PCells need a Python package that is not installed. Placement and routing are written out by hand for this block alone.

## Floorplan

The cell is 390 um by 90 um. Its lower row holds the two CML cells (x1, x2), the CMOS-to-CML shifter (x21) and the CML-to-CMOS shifter (x12). Its upper row, turned face down, holds the first coupling capacitors with their centring resistors and the centre divider above the left end of x1, and the second coupling capacitors above the joint of x1 and x2. Further right in the upper row, x4 (mirrored), the output inverter and x3 meet above the shifters, so that the wires between the two DCVSL cells and to the output inverter stay short. Between the rows runs the divider's own routing channel.

| cell | size (um) | lower row | upper row |
|---|---|---|---|
| mmd_cml23 | 154 x 35 | the four latches, each centred under its tail, loads beside their latch | the four tails |
| mmd_dcvsl23 | 50 x 26 | the NMOS that read out, the four clock feet together, the slave pair, the master, then the rest of the mod and swallow latches | each latch's PMOS loads above its NMOS |
| mmd_cml2cmos | 50 x 39 | the two inverter pairs of each side, mirrored | the 10 um capacitors side by side, their 200 um resistors outside them |
| mmd_cmos2cml | 23 x 8 | the two inverters | none |

Every cell is built the same way. Its parts stand in a row with their terminals brought up on metal 1 to the row's top edge, and above them every net has its own horizontal metal 2 track, 0.3 um wide on a 0.8 um pitch. A metal 1 drop with one via joins each terminal to its net's track. Ports leave the cell as metal 1 columns up to its top edge, on the side where their neighbours are (the CML cells take inputs on the left and give outputs on the right, the DCVSL cells and the CML-to-CMOS shifter have all signal ports on the left), and the level above treats the cell as one more part. A drawing in which two drops of different nets come within 0.14 um of each other, or two drops of one net half overlap on one track, is refused by the script.

## Devices

| device | drawn as |
|---|---|
| nfet_01v8 and nfet_01v8_lvt | fingers of at most 3 um (4 um as 2 x 2 um, 6 um as 2 x 3 um, 9 um as 3 x 3 um), contacted gate bar below, substrate tap below the bar |
| pfet_01v8 | one finger in an n-well across its part, merged with the wells of neighbouring PMOS, with an n-well tap below the gate bar |
| cml23 tails (w = 2, l = 1, m = 25) | 25 fingers of 2 um by 1 um in one diffusion |
| res_high_po_0p35 | 0.35 um segments in series, joined head to head on local interconnect: 1 um loads as one segment, 10 um as one, 20 um as 2 x 10 um, 27 um as 3 x 9 um, 200 um as 10 x 20 um |
| cap_mim_m3_1 | bottom plate on metal 3, top plate on metal 4 through a via grid on a 0.8 um pitch |

LVS merges the fingers and the series segments, so each device compares with its schematic size. Every MOS part carries its own tap, tied by a drop to vss or vdd, so the wells and the substrate are tied inside the cell.

## Symmetry and matched routes

In each CML latch the clock pair stands in the middle, with the data pair and then the hold pair outside it and the two loads at the ends, each pair as mirror images. The single-sided devices (the swallow branch of the master latch, the p branch of the swallow latch and the p inverter) stand beyond the loads. The tails sit directly above their latches. The coupling capacitors, their resistors and the slave pair of each DCVSL cell are mirrored pairs too.

The two wires of each CML clock input and each CML output pair lie on neighbouring tracks, while clk3 and clk3b, which swing rail to rail, have a supply track between them. The shorter of the two then runs on past its last drop on metal 2 until both carry the same length of metal. In the top cell this gives the lengths below (metal 2 track and metal 1 drops, inside the top cell only).

| pair | length of each wire (um) |
|---|---|
| inp, inn | 8.0 |
| clk1p, clk1n | 88.8 |
| out1p, out1n | 37.3 |
| clk2p, clk2n | 77.6 |
| out2p, out2n | 40.7 |
| clk3, clk3b | 46.2 |

Inside mmd_cml23 the clock pair and the output pair are matched the same way, as are the clock pair of mmd_dcvsl23, the input pair of mmd_cml2cmos and the output pair of mmd_cmos2cml.

The DCVSL nodes are pulled up by 0.42 um and 1 um PMOS, so their wires are kept short and apart. The clock feet of each DCVSL cell sit together beside the slave, the devices that read out sit next to them, and a supply track separates clk from clkb and out from outb, in the cells and in the top cell, because a complementary full-swing neighbour doubles the load of a coupling capacitance. The table gives the wiring capacitance of some nets in the extracted netlist (all of Magic's capacitances on the net, to ground and to other nets).

| net | wiring (fF) |
|---|---|
| inp, inn | 26 |
| clk1p, clk1n | 70, 74 |
| out1p, out1n | 68, 67, of which 22 to clk2p and clk2n around the second coupling capacitors |
| clk3, clk3b | 24 |
| out3, out3b | 32, 30 |
| mod3, mod4 | 25 |
| latch nodes of x3 | 9 to 13 |

## Ports

Every port is a metal 2 pin (69/16) with its label, on its track in the top cell. The inner nets of the top cell carry text labels (69/5), so a testbench can probe them by their schematic names (for example xmmd.out1p and xmmd.clk3).

| port | use |
|---|---|
| inp, inn | VCO clock, to the first coupling capacitors |
| p0 to p3 | divider word, one bit to each 2/3 cell |
| div | divided output, from the output inverter |
| nbias | tail bias of both CML cells |
| vdd, vss | supply and substrate |

The outputs modoutp and modoutn of x1 and out of x4 are unused in the schematic and end inside their cells.

## LVS schematic

The schematics in cells/ hold estimated wiring capacitors (cw1 and on) for the simulations that do not use the layout. They are ideal elements, which LVS refuses, so `make layout` writes build/layout/mmd.spice from cells/mmd.spice, cells/cml23.spice and cells/dcvsl23.spice with every capacitor element line left out. The extracted netlist carries the drawn wiring in their place.

## Configuration

layout/mmd.toml lists mmd as its one cell, with build/layout/mmd.gds as layout, build/layout/mmd.spice as schematic and capacitance-only extraction. The divider testbench runs as a command bench whose cells are mmd, bias and pfd, so that its netlist holds the extracted divider with the schematics of the bias cell and the PFD load. bias and pfd are listed with no layout, so DRC and LVS only note them. The testbench deck also includes cells/mmd.spice after that netlist, and ngspice keeps the first definition of mmd, the extracted one (its log says "redefinition of .subckt mmd, ignored").

## Verification

The following were run on the layout described here.

| command | result |
|---|---|
| `signoff run layout/mmd.toml --only drc,lvs` (run as signoff/mmd.toml) | DRC: no violation in the KLayout deck or in Magic's full rules. LVS: 161 devices and 10 ports match. |
| `signoff extract layout/mmd.toml mmd` | build/extracted/mmd.spice, flat, capacitance only |
| `signoff sim layout/mmd.toml divider --corner slow` (run as signoff/mmd.toml) | the testbench stops with "div rose 29 times, 41 expected", so divider.ratio_errors has no value |

The divider testbench was run at the slow corner only, not at tt or fast. The first DCVSL cell miscounts because of the wiring load on out3 and out3b. With the word held at 16, the extracted divider counts correctly once the wiring capacitance of those two nets alone is removed (the failure note "Layout: the extracted DCVSL cells miscount at the slow corner" gives the short runs that located it). The extracted devices with every wiring capacitance removed divide correctly, which confirms the connectivity that LVS matched. Antenna and density rules were not run, nor the pex, spec and lef checks as a whole.

## Open items

- The DCVSL cells must be resized for the drawn wiring, or drawn far more compactly, before divider_count_extracted can be met.
- The CML outputs carry about 67 fF against the 3 fF estimated in the schematic, and the clock tracks of each CML cell run the length of its four latches. With this load the CML cells counted correctly at the slow corner with the word held at 16. Their swallow cycles on the extracted netlist were not checked apart from the failing run.
- The cell is 390 um by 90 um, with much empty space in its routing channels.
