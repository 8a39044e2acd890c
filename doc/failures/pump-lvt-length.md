# Charge pump: steering switches below the minimum length

## Symptom

The first DC run of the pump stopped with "could not find a valid modelname" on the up steering switch.

## Cause

The switches were drawn as pfet_01v8_lvt with l = 0.15 um. The kit's low-threshold PMOS has no model below l = 0.35 um.

## Fix

Both PMOS steering switches use l = 0.35 um with a width of 6 um. That width balances their drop at 100 uA, which takes headroom from the up source at vctrl = 1.25 V, against the channel charge that the on switch leaves on out when it opens.
