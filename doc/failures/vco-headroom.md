# VCO pairs out of headroom

## Symptom

The first VCO drew 1.0 mA instead of 3 mA at typical. The tail source sat at 40 mV in triode, and with every bank bit set (code 31) the tank decayed to 70 mV differential instead of oscillating.

## Cause

The cross-coupled pairs used the standard-threshold nfet_01v8 (20 um) and pfet_01v8 (40 um). At 0.9 V of gate drive the PMOS pair carried only 0.35 mA, so the PMOS and NMOS gate-source voltages left no room for the tail under 1.8 V. The starved pairs then had too little transconductance for the lossiest tank.

## Fix

Both pairs were changed to low-threshold devices and widened (nfet_01v8_lvt 40/0.15, pfet_01v8_lvt 80/0.35). At the operating point the tail now keeps 0.25 V at typical and 0.17 V at the slow corner, and 3.1 mA flows at every code at typical.
