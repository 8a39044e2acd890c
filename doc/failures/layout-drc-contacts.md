# Layout: contact and MIM spacing errors in the first drawing

## Symptom

The first DRC run of the divider gave errors in seven rules: licon.1 and licon.8 at the last gate contact of every single-finger transistor, licon.7 at every tap contact, licon.9 with psdm.5a at every PMOS gate contact, and capm.2b_a and capm.11 at the MIM capacitors.

## Cause

The gate bar ended at the right edge of the last finger, 10 nm short of the contact on it. Tap contacts started 0.035 um from the tap end, where 0.12 um is needed in one direction. Gate contacts sat 0.19 um from the diffusion, enough for NMOS but not for PMOS (0.235 um with the implant). The metal 3 pad of the top plate tap was 0.8 um from the bottom plate, where 1.2 um is needed (1.34 um from the MIM layer itself), and neighbouring capacitors shared a 1 um gap.

## Fix

The gate bar runs 0.08 um past the edge of its last contact, tap contacts start 0.165 um inside the tap, the gate bar sits 0.05 um lower, the top plate pad is 1.9 um above the capacitor, and every capacitor keeps 1 um of margin on each side. DRC then gave no errors.
