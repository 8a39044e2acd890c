Design review
=============

The plan was reviewed twice before transistor design, by reading and arithmetic only. Each finding below keeps its failing case, its severity, the fix or the reason for none, and the test or run that covers it. "Not built yet" means the part that the fix lives in is not in the project yet, and the case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A band left 29 MHz off by the search, plus the 10.8 MHz spread, needs more reach than a band of three steps has on one side of vhold, so vctrl leaves the window at the spread's low end.
     - high
     - Triangle parked at its middle during the search, a final neighbour comparison, and every band at least 90 MHz wide inside the window.
     - The vco bench prints the reach above and below vhold for every band. The cold-start model run is not built yet.
   * - R2
     - A 64-cycle count within 1 cannot see a slowly slipping loop, so lock stays set on a railed VCO.
     - high
     - A running div-minus-ref difference kept across windows, where 2 is a slip.
     - Not built yet (lock detection and its logic bench).
   * - R3
     - A mode write while locked re-locks at the wrong frequency with the output enabled.
     - medium
     - Mode and word writes only while powered down, except integer to spread and back.
     - Not built yet (register block).
   * - R4
     - A beta-multiplier pump current moves Icp R1 by 0.72 to 1.46 over the corners, which breaks the peaking rows.
     - high
     - Icp set by a V-to-I converter across a res_high_po replica of R1.
     - The charge pump is built that way and the pump bench prints Icp R1 at every corner. The peaking rows wait for the model.
   * - R5
     - The varactors put 0.6 to 0.9 pF on vctrl and pull the third pole down, so peaking grows at the slow corner.
     - high
     - C3 sized with the measured varactor load.
     - The vco bench prints the capacitance on vctrl, and the loop filter values use it. The model test is not built yet.
   * - R6
     - The plan's quadratic factor put the complex poles 0.0025 from the specified ones.
     - medium
     - Constant 0.66249 and coefficients 0.04347, 0.28654 and 0.7996.
     - Unit test of the poles realised by the RTL's own integers.
   * - R7
     - An undithered single-bit modulator at u = 1/3 falls into limit cycles with spurs near -26 dBc.
     - high
     - A 1-LSB LFSR dither at the first integrator and an 18-bit word.
     - Unit test of the modulator's mean. The fractional-spur model run is not built yet.
   * - R8
     - During the search the divider clock runs at 8.5 ns, faster than a flow timed at 10 ns.
     - medium
     - div_clk timed at 8.5 ns in the flow.
     - Not built yet (flow).
   * - R9
     - The loop run was estimated at 440,000 steps and 24 CPU minutes a corner.
     - medium
     - Deck held near 250 devices, with the step count measured on the first deck.
     - The loop bench prints its accepted time points and CPU seconds. The figures are in doc/loop-run.md.
   * - R10
     - A 9-LSB triangle step gives 31.79 kHz and cannot end on the spread's low end.
     - low
     - Six fractional step bits, step 571/64 LSB.
     - Unit test of the triangle's ends, step and 3173-cycle period.
   * - R11
     - A plain triangle gives 14 to 15 dB of peak reduction, at the stretch row's limit.
     - low
     - None now, because a shaped profile is a later mode.
     - The stretch row peak_reduction, once the model exists.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No row looks at clk_out. At the slow corner a TSPC stage that drops edges, or an output that does not swing, would pass every row, because the loop's feedback comes from the VCO through the multi-modulus divider.
     - high
     - Two rows of the project's own on the output bench: clk_out into 200 fF must give exactly two VCO periods a cycle and swing at least 90 % of vdd at every corner.
     - Rows clock_out_count and clock_out_swing (output bench, every corner).
   * - S2
     - The band budget allowed 100 C of drift, but the range is 165 C. Search residual (19.4 MHz), spread (10.8 MHz) and 165 C of drift (19.8 MHz) need 50 MHz on one side of vhold, more than a 90 MHz band gives.
     - medium
     - Every band spans at least 100 MHz inside the window. The vco bench keeps the code chosen at one temperature extreme and checks it at the other.
     - Row band_drift on vco.drift_margin_mhz (vco bench, every corner).
   * - S3
     - A dead pump leaves the VCO 5 MHz off, the count difference grows too slowly to show a slip in 256 cycles, lock is declared 2000 ppm off, and each new search counts as a lock, so cal_fail is never set.
     - high
     - Lock only while the PFD phase error stays inside a window slightly wider than the modulator's wander, and a loss soon after lock counts as a failed attempt.
     - Not built yet (lock detection, sequencer and the logic bench's dead-pump case).
   * - S4
     - The fractional-spur row takes the pump's systematic mismatch only. A real pump at 2 % is 12 dB worse than one at 0.5 % and misses -40 dBc.
     - medium
     - The model takes the worst up/down difference of a fixed-seed mismatch run of the pump bench at each corner.
     - Not built yet (model). The pump bench prints the signed mismatch in every sample.
   * - S5
     - A sampled count difference that flickers between -1 and 0 can slip once to 0 and 1 and never reach 2, so one slip goes unseen.
     - medium
     - Sample the count half a cycle from the aligned edges, store the difference at lock, and treat any change of 1 as a slip.
     - Not built yet (lock detection, with single slips in both directions on the logic bench).
