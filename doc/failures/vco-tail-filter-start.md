# VCO: a tank started with its tail filter engaged ran low for microseconds

## Symptom

With the 150 kohm tail filter in place, the loop bench's model_agreement rose from 2.3 to 13.3 % at fast, 6.4 to 9.7 % at slow and 1.5 to 3.3 % at typical (`signoff sim signoff/lysynth.toml loop`, commits 9612203 and 6b7076a, against the VCO before the filter at e7dc529 at fast). A scratch run of the VCO bench's tank at typical (lock band, 400 ns) read 2399.41 MHz from 50 to 100 ns rising to 2399.82 MHz from 300 to 400 ns with quiet high, and 2402.53 to 2402.80 MHz with quiet low. The tail gate sat 7.2 mV above its diode at 50 ns and still 6.2 mV above it at 400 ns.

## Cause

Every bench tied quiet to vdd, so the filter was engaged while the kick started the tank. The start moves the tail node, whose swing couples through the tail array's gate-drain capacitance onto the filtered gate, and the gate then returns through 150 kohm and 11 pF with a time constant near 2 us. In the product the filter is bypassed from power-up through the band search and engaged only when the pump is enabled, after the tank has settled.

## Fix

The benches that start a tank hold quiet low, as the band search does (`vco.instance()` and the decks of the divider, output, loop fit, noise transients and tail-noise check). The loop's transistor run ties quiet to the pfd's enable, so the filter is engaged when the loop closes. The .noise runs keep quiet high, so that the filter stands between the bias cell and the tail as in lock.
