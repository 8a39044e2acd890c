# Layout: poly resistors extracted 0.16 um long per segment

## Symptom

The first LVS run of the divider matched every transistor but no resistor. Each res_high_po_0p35 segment came out 0.16 um longer than drawn, for example xrc1 as L = 20.32 um against 20 um and every cml23 load as 1.16 um against 1 um.

## Cause

The poly resistor marker (66/13) was drawn 0.08 um into each head, up to the edge of the contact slot, as the GDS that Magic writes shows it. Magic reads the body as the whole marker when the layout comes from outside, so both overlaps were counted.

## Fix

The marker now covers exactly the body between the two heads, so a drawn segment of l extracts as l. DRC is unchanged and LVS matches.
