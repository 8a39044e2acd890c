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
     - The vco bench prints the reach above and below vhold for every band. The model's cold start in spread mode (row cold_start at every corner) and its band-step sweep (tests/test_model_spectrum.py, target at 10 places within one step: vctrl stays inside the window and the spread holds).
   * - R2
     - A 64-cycle count within 1 cannot see a slowly slipping loop, so lock stays set on a railed VCO.
     - high
     - A running div-minus-ref difference kept across windows, where 2 is a slip.
     - Logic bench cases railed_0p3, railed_0p5 and slip_427k: lock and the output drop after 170, 103 and 120 cycles and the sticky bit sets.
   * - R3
     - A mode write while locked re-locks at the wrong frequency with the output enabled.
     - medium
     - Mode and word writes only while powered down, except integer to spread and back.
     - Logic bench cases mode_write_locked, reference_change and reference_change_fractional. The output is judged on its 64-cycle mean, because after an abrupt change the output leaves the range a few cycles before any reference-rate detector can see it (doc/logic.md).
   * - R4
     - A beta-multiplier pump current moves Icp R1 by 0.72 to 1.46 over the corners, which breaks the peaking rows.
     - high
     - Icp set by a V-to-I converter across a res_high_po replica of R1.
     - The charge pump is built that way and the pump bench prints Icp R1 at every corner. Rows peaking_integer and peaking_fractional at every corner, at the worst lock point that the band search can leave. The crossings were run once (doc/crossings.md).
   * - R5
     - The varactors put 0.6 to 0.9 pF on vctrl and pull the third pole down, so peaking grows at the slow corner.
     - high
     - C3 sized with the measured varactor load.
     - The vco bench prints the capacitance on vctrl, and the blocks bench measures it against vctrl for the model. A model test checks that 1 pF more on vctrl moves peaking by the amount that G(s) gives.
   * - R6
     - The plan's quadratic factor put the complex poles 0.0025 from the specified ones.
     - medium
     - Constant 0.66249 and coefficients 0.04347, 0.28654 and 0.7996.
     - Unit test of the poles realised by the RTL's own integers.
   * - R7
     - An undithered single-bit modulator at u = 1/3 falls into limit cycles with spurs near -26 dBc.
     - high
     - A 1-LSB LFSR dither at the first integrator and an 18-bit word.
     - Unit tests of the modulator's mean and of its dither. Row frac_spur at every corner. A model test over 5 dither seeds and start states holds three under the plan's -50 dBc, and keeps seeds 1 and 2 (-49.5 and -48.3 dBc, all inside the specification's -40 dBc) as listed misses (doc/failures/model-frac-spur-seeds.md).
   * - R8
     - During the search the divider clock runs at 8.5 ns, faster than a flow timed at 10 ns.
     - medium
     - div_clk timed at 8.5 ns in the flow.
     - Not built yet (the flow). The logic is timed at 8.5 ns on div_clk once the flow exists.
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
     - The stretch row peak_reduction at every corner (model).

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
     - Logic bench case dead_pump: lock is never declared and cal_fail follows. The four lock windows start at a zero crossing of the sampled phase (doc/failures/logic-dead-pump-lock.md).
   * - S4
     - The fractional-spur row takes the pump's systematic mismatch only. A real pump at 2 % is 12 dB worse than one at 0.5 % and misses -40 dBc.
     - medium
     - The model takes the worst up/down difference of a fixed-seed mismatch run of the pump bench at each corner.
     - Row frac_spur at every corner, from the worse of the benched mismatch and the worst of 10 fixed-seed pump samples that the blocks bench runs at that corner.
   * - S5
     - A sampled count difference that flickers between -1 and 0 can slip once to 0 and 1 and never reach 2, so one slip goes unseen.
     - medium
     - Sample the count half a cycle from the aligned edges, store the difference at lock, and treat any change of 1 as a slip.
     - Logic bench cases slip_late and slip_early: lock drops within 3 cycles of a single slip either way. A fault that takes a slip only at a change of 2 is caught by the same cases.

Release 1 review
----------------

The first transistor loop was read against the plan and recomputed from its netlists, and the revised loop plan was reviewed once more.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The whole transistor loop crossed zero at 0.71 us, undershot to -450 ps and locked at 2.2 us, against 0.47 us, -162 ps and about 1.0 us for the designed values, as if it had half the loop gain.
     - high
     - The loop gain is as designed (pump gain near 100 uA, local VCO gain 162 MHz/V at typical on the loaded, oscillating tank). The tank's frequency at a fixed control voltage rose by 16 MHz over about 1 us after start, because the varactor gate bias and the bias cell settled slowly, and the loop tracked that drift. The VCO's bias paths were made to settle fast, and every run lets the tank settle before the pump acts (doc/failures/loop-preset-offset.md, doc/failures/vco-slow-settling.md).
     - The loop bench's oscillator fit and row loop_in_lock at every corner, the measured margins of doc/loop-filter.md (62.7 to 65.2 degrees), and row model_agreement at every corner.
   * - R13
     - The settling run made the PFD and pump behavioural too, and the short transistor run started from the preset with a step.
     - high
     - Settling run with the oscillator and dividers as one phase model only, and a transistor run started in lock.
     - Loop bench at every corner (doc/loop-run.md).
   * - R14
     - The UP switch gate is one inverter deeper than the DN gate, which leaves a static offset near -28 ps.
     - medium
     - Equal path depth to both switch gates.
     - The pump bench prints gate_skew_ps and gate_skew_off_ps at every corner: -3.2 to 0.1 ps and 5.9 to 10.0 ps, against 28.0 to 59.2 ps before (doc/failures/pfd-switch-skew.md).
   * - R15
     - The control voltage moved as the tank started, before the pump was enabled.
     - medium
     - The transistor run lets the tank settle 150 ns with the pump off before its reference is aligned.
     - Row loop_in_lock at every corner.
   * - R16
     - The modulator's dither enters at one LSB of its 30-bit state and changes nothing.
     - low
     - Dither at one LSB of the 18-bit input word.
     - Unit tests of the dither in the RTL and its bit-true reference, which the model and the loop bench both use.
   * - R17
     - The lock metric takes its final value from the last 32 cycles, so a run that ends on a moving tail reports an early lock.
     - medium
     - A fixed settling run of 350 reference cycles.
     - Rows lock and hold. The measurement tests include slow decays of both signs.
   * - R18
     - The largest fractional tone is near -50 dBc at 1.2 GHz, 10 dB inside the row, before pump mismatch.
     - low
     - None now, because the model tracks it at every corner.
     - Row frac_spur at every corner (model).
   * - R19
     - A transistor run restarted from a settling run's state had no tank, divider or PFD state, so a +1 ns and a -1 ns step gave the same first correction and the sign check could not fail.
     - critical
     - The tank settles with the pump off, the reference is aligned to the divider's edge with the modulator resumed, and 10 cycles must be shown in lock before the step. The correction is the change of the 8-cycle mean of vctrl across the step.
     - Rows loop_in_lock, loop_resumed_words and loop_correction at every corner, and the measurement tests of steps in both signs.
   * - R20
     - model_agreement compared a model started in lock with transistors that were not.
     - high
     - The model starts from the transistors' state just before the step.
     - Row model_agreement at every corner. A loop-bench test in which a half-gain loop, compared from the same state, reads over 20 %, and a model test of the same.
   * - R21
     - With a run that stops 1 us after lock, hold_us cannot fail.
     - high
     - A fixed run of 350 reference cycles.
     - Rows hold_typical and hold.
   * - R22
     - The loop bench needed 25 to 29 CPU minutes against a 30-minute time-out.
     - medium
     - minutes = 45 on the loop bench, a settling run without a 2.4 GHz waveform at a 20 ps step limit, and a 70-cycle transistor run.
     - The bench prints the accepted points and CPU seconds of each run, and doc/loop-run.md records them. In CI run N (commit 2681a75, doc/ci.md) the settling run of 450 cycles took 161 to 178 CPU seconds and the transistor run of 50 cycles 811 to 978 a corner, the whole loop bench 1,260 to 1,480, and the whole CI 40.5 minutes of wall time and 230 CPU minutes on 8 cores.
   * - R23
     - lock_us and hold_us came from the settling run, while the locked rows said transistors.
     - low
     - The rows name the settling run, and the bench's log says which run gave each figure.
     - The locked rows' descriptions and the bench log.

Release 3 review
----------------

The cells, the noise estimate, the loop and model runs, the documents and the drawn divider were read as a product, with a short run of the VCO at the fast corner, a run of the model's functions against known answers and a clean-clone CI run. The revised plan was read once more by a reviewer who had no part in it. R24 to R28 and R34 are repaired. R29 is repaired in part, and its rest stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - An off bank switch has its drain held at vdd while the MIM couples most of the tank swing onto it, and the top varactors' gates ride the swing on a tap at 0.92 vdd. At fast (ff, 1.89 V, -40 C, code 0, vctrl 1.25 V) xs0 saw 2.56 V from drain to gate and xvp4 2.03 V, past the 1.95 V to which the kit's 1.8 V devices are valid.
     - high
     - Bias the off bank nodes, the varactor taps and the clock inputs so that no 1.8 V device that the tank reaches sees more than 1.95 V across a terminal pair, and re-establish the bank's range and overlap.
     - Row vco_device_stress on the VCO bench (every terminal pair of every 1.8 V device in the VCO, the CML buffer and the divider's first 2/3 cell, codes 0, 31 and the lock band at both window ends) and fault vco_bank_off_vdd, which puts the bank inverters back on vdd. The bank's off nodes now rest on tap2 and the varactors' source and drain on a 0.23 vdd node. The row read 1.957 V at fast on the first drawing of the divider, whose first cell's mod latch outputs rose 70 mV above vdd. Each latch of that cell now hangs its loads from an 85 mV drop, and the row reads 1.923 V at fast (`signoff sim signoff/lysynth.toml vco --corner fast` at commit 4d94192; doc/failures/vco-device-stress.md, doc/failures/divider-cml-overshoot-fast.md).
   * - R25
     - 95 % of the VCO's jitter share comes from the bias and tail flicker through the ISF's dc value fitted over six cycles, which leaves out each kick's slow frequency shift. The pump's flicker and mirror noise are weighted by the duty cycle instead of its square.
     - high
     - Take the tail and bias noise through the measured pushing, weight the pump's sources by the duty or its square as they pass, and check the estimate with one seeded transient-noise run of the VCO.
     - Row jitter at every corner, with each source's share printed by the blocks bench and the tail and bias noise as their own source (vco_tail), through the tail pushing measured in the same run. The pump's noise passes a window of the reset pulse per device and per noise kind. The VCO's tail filter (150 kohm and 11 pF, bypassed while quiet is low) cuts the bias noise above 100 kHz. ``make vco-noise`` compares one seeded transient of the free-running VCO with the estimate (doc/noise.md).
   * - R26
     - The VCO tail leaves saturation at the slow corner (drain near 0.19 V against a saturation voltage near 0.23 V), so the tank follows the supply.
     - medium
     - Give the tail its headroom at slow and measure the pushing.
     - Row vco_tail_margin on the VCO bench (87.6 mV at slow, the least, signoff sim at commit ffc5793), with the tail at a third of the nbias current density from its own diode and a wider nmos pair. The VCO bench prints the supply and tail-current pushing at every corner. The supply pushing is not taken by the jitter estimate, which has no supply noise source (doc/failures/vco-tail-headroom.md).
   * - R27
     - The AC-coupled level shifters move the div edge with the recent words, 0.56 input periods for a jump from 31 to 17 at slow, while the model takes one fixed delay.
     - high
     - Fit the edge's error against the last few words and apply it bit-true in the model, or shift the levels with DC coupling.
     - The divider bench fits each div edge's delay, from the input's own edge count on the extracted divider, against p0 and p1 of the recent words with a decaying history, and prints the fit's error on the modulator's own words, on which it was not fitted. The blocks bench writes the same fit to the plant file, and the model moves every div edge by it, so frac_spur and the quantization shares see its tones (doc/blocks.md, section "Word-dependent delay"). In ``signoff run signoff/mmd.toml`` at commit 21c694d the fit left 1.52, 1.94 and 1.34 ps rms at tt, slow and fast, and erred by 2.67, 2.50 and 0.97 ps rms on the unfitted words. A DC-coupled CML-to-CMOS shifter could not switch at ss and -40 C, so the coupled one stays (doc/failures/divider-dc-shifter-cold.md). With the fit the MASH's quantization share misses its 1.5 ps at tt (``signoff/pending``).
   * - R28
     - The divider's CML tails follow the beta multiplier, so their swing goes as 1/R over the corners.
     - medium
     - Bias the CML tails from a V/R reference across a replica of their load resistor, sized at the slow corner.
     - Cell cmlbias holds 0.2 vdd across three bars of the CML load resistor and feeds the divider's and the CML buffer's tails at 10.7 uA a unit at slow (13.0 and 15.8 uA at tt and fast). Row divider_swing_margin on the divider bench: the least swing of the CML cells' output and mod pairs over the input that switches a pair fully, at least 50 mV at every corner (doc/blocks.md, section "CML bias").
   * - R29
     - Every latch of the shared CML cell was doubled for one window of the first cell, and the drawn wiring doubled the delay.
     - medium
     - Size each cell for its own rate and draw the CML cells compactly.
     - In part. The two CML cells are separate subcircuits (cml23 and cml23second), drawn again as two rows facing one channel with their clock pairs at the middle, which took Magic's wiring from 2078 to 1836 fF, with DRC, LVS and divider_count_extracted clean in ``signoff run signoff/mmd.toml`` (doc/layout.md, runs G and H). The delay to div did not fall with the wiring (1114 against 1113 ps at tt), and its cause was not traced. A half-current second cell failed in three attempts, at slow with the coupled shifter and at slow_cold with a DC-coupled one (``divider-sizing``).
   * - R30
     - The lock figure takes its final value from the last 32-cycle mean, so a run that ends on a slow tail reads lock early. In spread mode the modulator moves the 32-cycle means by 56 to 74 ps in any 100 cycles, so a drift test over the last 100 cycles either misses a 300 ps tail of 2 us or fails a settled run.
     - medium
     - The settling run and the whole run last 450 reference cycles, and lock_us and hold_us are printed only when the means of the last two 100-cycle windows of the phase error less the modulator's quantization phase, both after 2.5 us, agree within 15 ps. At the settling run's place in the sequence the quantization phase alone moves the raw error's two means by 9.7 ps, and the transistor settling runs read 15.2, 19.4 and 9.6 ps raw against 5.5, 9.7 and -0.1 ps corrected at tt, slow and fast. Corrected, a settled run in the model moves the two means by at most 7 ps (the part of the wander that the loop follows), while the 300 ps tail moves them by 19 to 32 ps.
     - Rows lock, hold, lock_typical and hold_typical. Measurement tests on model-driven traces in spread mode with the bit-true words: settled runs of 450 and 900 cycles pass, the 300 ps tail of 2 us fails in both signs at four places in the sequence and pump currents, a 440-cycle run shows no settled end, and the loop bench withholds lock_us on a tail of either sign (tests/test_measure.py, tests/test_loop.py).
   * - R31
     - A clean-clone CI took 111 minutes of wall time and 518 CPU minutes on 8 cores against CI's 120-minute limit. The loop bench, the longest path, started 26 minutes in; the fault on the loop filter reran the whole blocks bench at every corner; command benches with their own ngspice pools and two configurations side by side put 14 processes on 8 cores.
     - critical
     - The locked rows list the loop's rows first, so sign-off starts the loop bench first. The peaking rows read the loop-gain bench, at which the filter fault is aimed. Every bench runs one ngspice process at a time, and the drawn divider's configuration takes one core while the IP's takes the rest. The divider's latches alone are held at its operating point, which had cost every deck with the divider about 10 s of gmin stepping at the fast corner. The unit tests run on the divider's core beside the IP's sign-off. Each bench runs its decks in one ngspice session, the divider bench counts one cycle a ratio, the blocks bench dropped its dense bank decks, and the transistor run compares the model over 40 cycles after its step.
     - CI run N on a clean clone with an empty HOME (commit 2681a75): 40.5 minutes of wall time and 230 CPU minutes on 8 cores, each bench's CPU a corner in doc/ci.md. A 2-core machine was not tried, and needs at least 115 minutes.
   * - R32
     - model_agreement read 6.3, 19.6 and 14.5 % at tt, slow and fast on the extracted divider, 0.4 points from its limit at slow, and the cause was not traced.
     - high
     - Two causes, traced on the transistor runs' filter charge (doc/failures/loop-model-agreement.md). The transistor run enabled the pump 5 ns before its first reference edge, and the pump's currents take 100 to 300 ns to recover after enable, so the step was not taken in lock. And the pump gives the loop filter 83 to 85 % of its dc current times the phase error, because the in node moves during each pulse. The transistor run now enables the pump from the start, and the loop bench measures the pump's gain into the filter at its corner and scales the plant's currents by it. The varactor load against vctrl and the pump current at the in node's voltage moved the figure by under 1 point.
     - Row model_agreement at every corner: 1.3, 6.4 and 2.3 % at tt, slow and fast in CI run N (commit 2681a75). The slow recovery of the pump after enable stands in ``signoff/pending`` (``pump-enable-recovery``).
   * - R33
     - lysynth/blocks.py and lysynth/loop.py imported each other.
     - low
     - The pump, filter and pulse measurements live in lysynth/pump.py, the bank's in lysynth/vco.py, the divider's delay in lysynth/divider.py and the frequency of a window of edges in lysynth/measure.py. The benches import only the modules of their blocks.
     - Reading the import graph: loop imports pump, divider, vco and measure; loopgain imports pump, vco and measure; blocks imports pump, divider, vco and noise; no block bench imports loop, loopgain or blocks.
   * - R34
     - The flow has no output window for p[3:0] against div_clk, so the slack rows cannot see a word that reaches the divider outside the 0.5 to 2 ns in which the extracted divider takes it.
     - medium
     - Hold p[3:0] to that window in the flow's constraints.
     - ``make divider-window`` runs the divider bench with every word change at one lag after div, over 0 to 3.5 ns at every corner on the extracted divider, and writes the common window to flow/word_window.toml: 0.12 to 2.45 ns on the final drawing at commit 21c694d (0.09 to 2.67 ns on the drawing of commit 4d94192), against the 0.5 to 2 ns that the testbench had assumed. tests/test_window.py holds the output delays of p in flow/constraints.sdc to that file, and setup_slack and hold_slack judge them. The routed logic still misses the window's late end at slow (``flow-word-window``).

Release 4 review
----------------

The divider and VCO repairs of the Release 3 review were read as netlists and as waveforms of a clean-clone CI run at commit d3e7150, with the flow's constraints and reports, the model's fitting code, the jitter estimate and the divider's drawing. R35 and R36 are repaired. The others stand open, each with its place in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R35
     - The word ports' setup miss was clock delay, not logic: p[3] left its flip-flop 3.44 ns after div at slow against the window's end at 2.45 ns, and the modulator's register paths missed by up to 1.06 ns.
     - high
     - The word register is clocked from its own pin, word_clk, with no tree and no set flop (doc/failures/flow-word-clock-tree.md). Both integrator sums come from registered operands and v selects at the end, the products take three stages, every sum is a kept carry-save and Kogge-Stone structure, and the later integrators carry 12 fractional bits (doc/failures/flow-integrator-mapping.md).
     - setup_slack 0.520 ns at slow, word ports 1.255 ns (flow bench run F1, RTL and flow files of commit eb33187, doc/logic.md); tests/test_rtl.py holds the RTL bit-true to lysynth/logic.py.
   * - R36
     - cp_enable, hold and park were decoded from three state bits, so ACQUIRE (011) to LOCKED (100) could pulse the pump's enable, the hold switch and the tail filter's bypass.
     - high
     - hold, cp_enable, out_enable and lock are flip-flops loaded from next values, with the same edges as before, and irq is registered a cycle after its cause (doc/failures/logic-decoded-controls.md).
     - Row logic_controls_registered on the routed netlist (0 in run F1); tests/test_controls.py on the synthesised netlist and a decoded stand-in.
   * - R37
     - Every model row runs on the pump's dc currents, 1.2 times its measured charge gain, and no row looks at the crossover.
     - high
     - Repaired. The pump bench measures the charge ratio at 0.45, 0.85 and 1.25 V, every plant takes the dc curves times that ratio, and the model refuses a plant without it. The pump's sources are mirrored by 5 instead of 4, so the loop crosses at 0.988 MHz with 64.2 degrees at tt (doc/loop-filter.md).
     - Locked rows loop_crossover, loop_margin and both peaking rows (loop-gain bench); tests/test_model.py and tests/test_pump.py on the plant's pump.
   * - R38
     - lock_us measures the bench's modulator start, and hold_us cannot fail while lock_us passes.
     - high
     - Repaired. Three settling runs resume the logic 300, 1050 and 2000 cycles after reset, clear of the triangle's turns, each preset to the lock voltage of its modulator's mean ratio, and lock_us is the latest of them. hold_us ends at the first cycle after lock whose corrected error leaves the final value by 100 ps.
     - Locked rows lock, hold, lock_typical and hold_typical (loop bench); tests/test_measure.py and tests/test_loop.py with a late ring, a slow drift and a clean settling.
   * - R39
     - The extracted divider's 1162 ps delay to div sits mostly in its CMOS half, and its word-dependent delay sets the MASH's quantization share.
     - medium
     - Not repaired yet.
     - ``signoff/pending`` (mash_quantization, divider-sizing).
   * - R40
     - The modulus hand-back from cell 3 lands within 3 to 27 ps of cell 2's capture edge.
     - high
     - Cell 3 drives cell 2's mod pair from mo with no shifter, with a 3 um load on mo and a 6 um clear pair, and cell 2's master weighs its swallow 5 to 1.
     - Locked row divider_mod_margin and row divider_count_mismatch_slow of ``signoff/mmd.toml``.
   * - R41
     - The DCVSL pull-down trees leave series nodes floating to -0.33 V, 2.16 V across a device at fast.
     - medium
     - Not repaired yet.
     - Locked row divider_device_stress, listed in ``signoff/pending``.
   * - R42
     - vco_device_stress is judged over 4 tank cycles at a word where cells 1 and 2 never swallow.
     - medium
     - Not repaired yet.
     - ``signoff/pending`` (vco-stress-window).
   * - R43
     - The VCO's tail follows the beta multiplier, so the swing spans 0.50 to 1.24 V across the crossings and the tail leaves saturation at slow_rc_low.
     - medium
     - Not repaired yet.
     - ``signoff/pending`` (crossings-extracted).
   * - R44
     - The statement that 1.5 ps of CIFB quantization needs an eighth of the bandwidth rests on runs that cut the margin too.
     - low
     - Restated. With the pump current and every filter capacitance scaled together, the margin stays at 64 to 66 degrees, and the model's CIFB share reads 3.64, 1.95 and 1.71 ps at 0.5, 0.3 and 0.25 of the bandwidth and 1.46 ps at an eighth, inside the spread of single records. The row stays unmet.
     - ``make quantization-bandwidth``, tests/test_bandwidth.py, ``signoff/pending`` (cifb_quantization).
   * - R45
     - The tail filter's res_xhigh_po body is silent in .noise, which leaves out 83 % of the tail current's noise near 1 MHz.
     - high
     - Repaired. The held .noise runs add xrt's thermal noise by a plain resistor of its resistance at the corner, driven across it by a current mirror of gain 1. The transient check of ``make vco-noise`` still leaves it out.
     - tests/test_noise.py (a silent resistor's 4kTR at 27 and 125 C); ``signoff/pending`` (vco-noise-check).
   * - R46
     - With R45 and the measured pump gain the jitter reaches 1.47 ps at the low end of the lock range at fast.
     - high
     - Repaired. The jitter is estimated at both ends of the lock range, and the tail gate's MIM grew to 25.5 pF, pole near 30 kHz. CI run AO read at most 0.494, 0.453 and 0.659 ps.
     - Project row jitter_lock_range (blocks bench); doc/failures/jitter-lock-range-tail-filter.md.
   * - R47
     - The tail pushing is read 50 ns after its step, before it has settled at slow.
     - medium
     - Not repaired yet.
     - ``signoff/pending`` (vco-pushing-settle).
   * - R48
     - The jitter's worst case is likely ff at 125 C, which no CI corner runs.
     - high
     - Not repaired yet.
     - ``signoff/pending`` (crossings-blocks).
   * - R49
     - The transient check of the tail path reads 1 to 10 MHz at tt and injects at the drain.
     - medium
     - Not repaired yet.
     - ``signoff/pending`` (vco-noise-check).
   * - R50
     - The divider's vdd and vss are drawn as signal tracks, about 4 times the kit's met1 current density in cell 1's column.
     - high
     - Not repaired yet.
     - ``signoff/pending`` (divider-supply-wiring).
   * - R51
     - The layout router sorts tracks by reach, so the shields of the hand order are not drawn.
     - high
     - Not repaired yet.
     - ``signoff/pending`` (layout-track-order).
   * - R52
     - The drawn divider's figures assume ideal supply rails.
     - medium
     - Not repaired yet.
     - ``signoff/pending`` (divider-supply-wiring).
   * - R53
     - The CML pairs' wiring is not matched (22.3 against 9.8 fF on x1_q4p and x1_q4n).
     - medium
     - Not repaired yet.
     - ``signoff/pending`` (layout-pair-matching).
   * - R54
     - The layout script has grown a placer and a router with length padding, and antenna rules are not run by the sign-off.
     - medium
     - Not repaired yet.
     - ``signoff/pending`` (layout-script-antenna).
