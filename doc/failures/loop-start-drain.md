# Loop start drained vctrl

## Symptom

In the first transistor start run the control voltage fell from 0.88 V to 0.54 V within 60 ns, before the first reference edge, so the VCO was far from the preset point when the measurement was to begin.

## Cause

The reference was held low until the planned phase step, so the first div edge set the PFD's down flop and nothing reset it. The pump sank its full 100 uA into the filter for the whole start run.

## Fix

The pump is held off (enable low, through a kit buffer) for the first 40 ns while the reference already runs at the planned phase, and it is enabled 5 ns before the reference edge that starts the measurement. The control voltage now stays at its preset until then, and the phase step is the only disturbance the loop sees.
