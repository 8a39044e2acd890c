# Charge pump: V-to-I converter out of range

## Symptom

In the first pump the replica resistor settled at 0.241 V instead of 0.300 V at typical (0.214 V against 0.285 V at the slow corner). The pump current was 80 uA at typical and 62 uA at the slow corner, 20 % below the design value, and Icp R1 lost its tie to vdd.

## Cause

The OTA used a pfet_01v8_lvt input pair. With the inputs near 0.3 V its tail node sat near 0.85 V, which capped the OTA output at about 0.85 V. The nfet_01v8 pass device needed about 0.95 V on its gate to carry 25 uA with its source at 0.3 V, so the loop ran open with the output at its limit.

## Fix

The input pair was changed to standard-threshold pfet_01v8, which lifts the tail to about 1.3 V, and the pass device to a wide nfet_01v8_lvt. The replica now sits within 3 mV of the reference at every corner.
