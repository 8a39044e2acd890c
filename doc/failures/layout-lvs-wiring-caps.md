# Layout: LVS refused the divider's schematic

## Symptom

LVS of the divider stopped before matching with "the schematic holds ideal elements, which can't be drawn", naming the cw capacitors of cml23, dcvsl23 and mmd.

## Cause

The schematics carry estimated wiring capacitors (cw1 and on) so that schematic simulations see some wire load. They are ideal elements with no device to draw, and LVS refuses any ideal element.

## Fix

`make layout` writes the LVS schematic build/layout/mmd.spice from cells/mmd.spice, cells/cml23.spice and cells/dcvsl23.spice with every capacitor element line left out, and the divider's configuration compares against it. The extracted netlist carries the drawn wiring instead. The estimated loads stay in cells/ for the configuration that still simulates the schematics.
