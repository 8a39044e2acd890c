# VCO tail out of saturation at the slow corner

## Symptom

At the slow corner the tail transistor xmt had a mean drain-source voltage of 0.20 to 0.24 V against a saturation voltage of 0.24 V in settled oscillation, so it carried 2.65 to 2.84 mA instead of 3 mA and the tank current followed the supply. Code 31 at 0.45 V was the worst point (vds 0.198 V, vdsat 0.238 V).

## Cause

The tail ran at the density of the nbias diode (10 uA a unit of w = 2 um, l = 1 um), whose saturation voltage is 0.23 V at ss and 125 C. Both pairs' gate-source voltages and that saturation voltage did not fit in 1.71 V.

## Fix

The tail now runs at a third of that density (900 units, 3.3 uA each), from a diode of its own at the same density (xmd, 75 units, 250 uA). The diode current is a pmos mirror copy of a mirror of nbias, so the tail still follows the beta multiplier. That alone lowered vdsat to 0.16 V, but the tail then drew its full current and the pairs' larger gate-source voltages took back most of the gain, which left 45 mV. The nmos pair was widened from 40 um to 56 um, which lifted the tail node by about 40 mV. The slow corner's worst point now has 72 mV of margin (code 31 at 0.45 V), and the bank moved down by 3 to 22 MHz with the pairs' extra capacitance and the new off-state bias of the bank switches.
