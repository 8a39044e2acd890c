# VCO: frequency drifted for a microsecond after start

## Symptom

With the control voltage held by a source, the VCO frequency kept moving for more than a microsecond after the tank started. The loop bench lets the tank settle for 60 to 150 ns with the pump off and then starts in lock, so it started several megahertz away from the frequency its phase model assumed.

The figures below come from two decks, both with the bias cell, the VCO and the coil, a source on vctrl through 1 ohm, and a start from the operating point with a 0.2 V differential `.ic` on the tank:

| deck | loads on the tank |
|---|---|
| whole chain | the divider (mmd, N = 24), the CML buffer, the TSPC divide-by-two and the output buffer with 200 fF, and the PFD as the divider's load |
| tank | the first cml23 cell and the CML buffer, as in the VCO bench's `instance()` |

Each frequency is the mean over 24 tank cycles (one division cycle) centred at the time given. The final value is the mean from 600 to 800 ns.

In the whole-chain deck at typical (band 14, vctrl 0.846 V) the tank ran at 2383.7 MHz at 60 ns, 2385.5 MHz at 100 ns and 2389.3 MHz at 200 ns, against 2397.6 MHz from 600 to 800 ns and 2399.6 MHz from 1300 to 1500 ns. Over the same run nbias fell from 0.795 V to 0.786 V, tap1 from 0.678 V to 0.623 V and the differential amplitude from 1.14 V to 1.02 V. A 20 mV step of vctrl at 1.2 us (tank deck, typical) gave 79 % of its final change of 3.87 MHz at 50 ns and came within 5 % only after about 400 ns. That figure is approximate, because the start-up drift had not quite ended at the step.

## Cause

Two slow nodes were disturbed by the start-up.

1. The varactor gates. The tank common mode rises from 0.89 V at the operating point to about 1.04 V once the tank oscillates (typical). Each gate node follows that step through its 1.6 pF coupling capacitor, and the charge can only leave through the 20 kOhm gate resistor and the 90 kOhm ladder. Within 10 ns tap1 stood 57 mV above its DC value (tank deck, typical). With every tap loaded by two gate nodes of about 2 pF, the slowest mode of the ladder, the gate resistors and the gate nodes is 235 ns at typical values. That figure comes from a linear RC model of the network, which matched the measured decay of the trial networks within 10 %.
2. nbias. The bias cell's 10 uA core diode drove several picofarads of mirror gates (the CML buffer tail directly, the VCO tail through 20 kOhm and the divider tails) from inside the beta multiplier's loop. Kick-back from the tail nodes lifted nbias by 20 mV within a nanosecond, and it relaxed over about a microsecond, which moved the tail current, the amplitude, the tank common mode and the frequency. The VCO tail gate (20 kOhm into the 300 tail gates, about 100 ns) was a slow node of its own.

With the taps held by ideal sources and 5 kOhm gate resistors (an experiment only, tank deck, slow corner, band 14 at 0.846 V), the frequency was within 0.05 MHz of its final value from 100 ns on, so no other node limits the settling. Trial networks settled alike in the tank deck and the whole-chain deck at typical.

## Fix

- The bias cell has an nbias output stage, in which a tenfold copy of the pbias mirror (100 uA) feeds a diode of ten unit devices. nbias stays at the core's reference voltage at every corner, so every mirror ratio in the blocks is unchanged, and its impedance is a tenth of the core diode's. The core diode is now the internal node nref.
- The VCO tail gate resistor is 2 kOhm instead of 20 kOhm.
- The varactor ladder is 6 kOhm instead of 90 kOhm (0.3 mA) in res_high_po_2p85. The taps are within 2 mV of their earlier values at every corner.
- The gate resistors are 4 kOhm instead of 20 kOhm. Together they load the tank with about 3 kOhm differential, ten times the tank's own 300 Ohm.

The slowest mode of the gate bias network is now about 20 ns at typical (same model). The costs are 0.3 mA more VCO supply current, 0.1 mA more in the bias cell, and 7 to 11 % less tank swing. The lock band's swing in the VCO bench fell from 1.075 V to 0.997 V at typical, and code 31's from 0.593 V to 0.526 V at the slow corner.

Start from the operating point, whole-chain deck, vctrl held, in the lock band that the VCO bench chose at each corner:

| corner | band, vctrl | 60 ns | 100 ns | 200 ns | final | largest error from 100 ns |
|---|---|---|---|---|---|---|
| tt | 14, 0.846 V | 2401.69 MHz | 2403.06 MHz | 2403.27 MHz | 2403.27 MHz | 0.20 MHz |
| slow | 9, 0.83 V | 2393.13 MHz | 2394.59 MHz | 2395.02 MHz | 2395.02 MHz | 0.43 MHz |
| fast | 21, 0.82 V | 2402.72 MHz | 2403.53 MHz | 2403.58 MHz | 2403.59 MHz | 0.06 MHz |

A 20 mV step of vctrl at 800 ns in the same runs (final change taken from 1050 to 1200 ns):

| corner | change | within 5 % after | at 50 ns |
|---|---|---|---|
| tt | 3.25 MHz | 14 ns | 99.4 % |
| slow | 3.49 MHz | 10 ns | 99.2 % |
| fast | 2.92 MHz | 16 ns | 99.9 % |

At typical and in band 14 the settled frequency is 2387.33 MHz at 0.746 V, 2403.27 MHz at 0.846 V and 2419.65 MHz at 0.946 V (whole-chain deck). The VCO bench still meets bank_low, bank_high, band_overlap and band_drift at all three corners. At typical the lock band is 14 with 162.5 MHz/V, and the VCO draws 3.39 mA. The pump and divider benches at typical still meet ref_spur (-77.7 dBc) and divider_count (0 errors), with their mismatch samples.

The loop bench was not rerun, so the lock and hold rows at typical are not yet measured with this fix. Phase noise was not estimated, and neither the noise of the lower gate resistors nor the extra tank loss has been weighed against it. The settling runs used one lock band a corner and no mismatch samples.
