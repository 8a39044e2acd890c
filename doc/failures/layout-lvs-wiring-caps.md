# Layout: LVS refused the divider's schematic

## Symptom

LVS of the divider stopped before matching with "the schematic holds ideal elements, which can't be drawn", naming the cw capacitors of cml23, dcvsl23 and mmd.

## Cause

The schematics carry estimated wiring capacitors (cw1 and on) so that schematic simulations see some wire load. They are ideal elements with no device to draw, and LVS refuses any ideal element.

## Fix

The first fix wrote an LVS schematic without the capacitor lines into build/. Once every bench simulated the extracted divider, the estimated wiring capacitors were removed from cells/mmd.spice, cells/cml23.spice and cells/dcvsl23.spice, and both configurations now compare the layout against those three files directly.
