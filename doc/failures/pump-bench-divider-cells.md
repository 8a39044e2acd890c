# The pump bench lost the divider from its cells

## Symptom

CI run I failed the pump bench at every corner and sample with "unknown subckt ... cml23" in its divider operating point deck, so ref_spur and ref_spur_mismatch had no value.

## Cause

When the divider's 2/3 cells left the leaf list, the pump bench's cell list was read as if it never used them and lost its divider entry and the CML buffer with it. Its lock search runs the VCO bench's tanks, which carry the whole divider and the CML buffer, so the bench needs both from signoff. CI run J, with the divider restored, then failed the same bench on the missing CML buffer.

## Fix

The pump bench lists mmd and cmlbuf among its cells again, and its time limit went from 15 to 30 minutes, because each of its eleven runs now searches the lock band on decks that hold the extracted divider.
