# Noise: the transient check of the tail path differed from the estimate by over 3 dB

## Symptom

`make vco-noise` at commit ffc5793 (typical, the VCO with its tail filter) read the transient's phase noise 5.1 dB over the estimate K^2 S_I / (2 f^2) at 2 MHz and 3.2 dB under it at 10 MHz. The same run on the VCO before the filter (commit 99a4cd6) had stayed within 3 dB at 1, 2, 5 and 10 MHz.

## Cause

Two causes, one at each offset. The run prints the same seeded series integrated through K and read by the same Welch steps, which separates the reader from the circuit.

- At 2 MHz the transient follows that series within 0.2 dB, while the series reads 5.3 dB over the estimate. Behind the filter the density falls by about 40 dB a decade, and five 2 us Hann segments with 0.5 MHz bins leak the larger density below into the band. The error is the reader's.
- At 10 MHz the transient reads 4.2 dB under the series. The tank's frequency settles after a step of tail current with a time constant of about 23 ns, so the pushing falls above about 7 MHz, while the estimate takes the static pushing at every offset. The estimate errs high there.

## Fix

None in the product. The estimate of the tail path is kept with the static pushing, which errs high above about 7 MHz. A longer run with more segments would narrow the reader's leakage, at about 4,500 CPU seconds for every 6 us.
