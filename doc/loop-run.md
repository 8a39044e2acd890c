# Loop runs

The loop bench closes the PLL at one corner in spread mode at 100 MHz, with the divider-word logic acting through d_cosim. A whole transistor run of the 450 reference cycles whose end must be shown settled costs about 95 CPU minutes a corner (run W3 below), more than the 30 minutes after which the specification lets two runs serve in its place, so CI runs the loop in that two-run form at every corner. The whole transistor lock from the preset is a make target (`make lock-whole`), run once a release at every corner.

## Oscillator fit

Every run starts with a fit of the oscillator at the corner. The VCO bench's own band search (`lock_point()`) picks the band nearest 2400 MHz at vhold. One transient then runs the loaded tank of that band (VCO, coil, the whole divider at N = 24 with the PFD as its load, CML buffer, TSPC divide-by-two and output buffer into 200 fF) while its control voltage steps through three plateaus 0.1 V apart from a 100 ohm source.

| plateau | vctrl | length |
|---|---|---|
| 1 | the search's lock voltage | 150 ns, which includes the tank's start |
| 2 | 0.1 V lower | 60 ns |
| 3 | 0.1 V higher than plateau 1 | 60 ns |

The frequency of each plateau is the mean over its last 30 ns. The first plateau is read where the transistor run's first reference edge falls in the tank's start, because the frequency at a fixed control voltage still rises by a few tenths of a megahertz between 100 and 150 ns. After a step the frequency settles with a tail of about 20 ns, so the last two readings lie within about 0.3 MHz of their final values, which moves the fitted gain by under 2 %. A quadratic through the three points gives the lock voltage for 2400 MHz and the local gain there. The charge that the source delivers after each step, less its mean current over the 30 ns before the step, divided by the step, is the large-signal load on vctrl, and the two steps are averaged. The divider's delay from the tank edge to div is the median over the run, walked back through its stages as in the divider bench. The bench prints these as `fit_*`.

## Settling run

A settling run keeps the bias, PFD, charge pump and loop filter on transistors and kit devices. The oscillator and the dividers are one phase model fitted above: an XSPICE `d_osc` whose frequency follows vctrl through the fitted curve, a capacitor of the fitted load on vctrl, and a counter that takes the logic's word as the divider does. The counter and the logic are compiled into one Icarus model, because an ngspice process can hold only one Icarus simulation. They were a Verilator model (vlnggen) up to commit 681877c, whose words left the RTL's own sequence after six divider cycles, so that the quantization phase taken off the settling run's errors did not match its divider (doc/failures/loop-settling-verilator-words.md). The model's div output reaches the PFD through a kit buf_2, with the fitted divider delay less 0.1 ns for the bridge and the buffer. No 2.4 GHz waveform is drawn, so the run keeps an 80 ps step limit. The settling decks of loop bench runs were run again outside the bench with only the limit changed. At 40 ps in place of 20 ps (typical and slow, commit f309d8d) they took 18 and 24 % less CPU, gave the same lock_us and moved the final phase error by 0.1 and 0.4 ps. At 80 ps in place of 40 ps (typical, slow and fast, commit 5bb03ca) the typical deck took 34 % less CPU than the 40 ps deck run beside it, lock_us moved by one reference cycle (0.01 us) at slow and fast and not at typical, and the final phase error moved by under 0.2 ps.

Three settling runs are made at every corner, side by side, each in a folder of its own (settling1 to settling3) and in a process of its own, so that the CPU seconds of each can be read. Every ngspice run keeps to one thread. Each run starts the logic from a running state of its modulator and triangle, as the band search leaves them. The logic is the RTL inside the bench wrapper lysynth/resume.v, which takes a given number of fast clocks 4 ps apart just after reset while its word pins hold the reset word, and then follows div. The wind must end before the divider model's first div edge, which came 10.6 to 11.3 ns into the typical and slow runs, because a div edge during the wind does not clock the logic and div still high at its end clocks it once more. That allows about 2,200 cycles, so the three starts cover the first two thirds of the triangle's period of 3,173 cycles. The triangle turns at cycles 1591 and 3177, and no run may hold a turn or lie within 20 cycles of one (`check_turns`), because the ramp's reversal moves the loop's tracking error by 96 to 129 ps (settling3's corrected final value less settling2's, CI run AM) and would land in the final windows that lock and hold are judged against. A second start at 1150 put the turn in the last 12 cycles of its run, and was moved to 1050.

| run | start (divider cycles after reset) | triangle | mean ratio | preset frequency (MHz) | wind ends (ns) |
|---|---|---|---|---|---|
| settling1 | 300 | falling, near its top | 23.980 | 2397.99 | 2.26 |
| settling2 | 1050 | falling, ahead of its bottom | 23.929 | 2392.88 | 5.26 |
| settling3 | 2000 | rising from its bottom | 23.920 | 2391.99 | 9.06 |

The filter starts on all three of its nodes at the fitted lock voltage for 100 MHz times the mean ratio that the modulator's integrators hold at the start, so that the run starts near its own mean frequency. The triangle's ramp goes on through the run, which leaves a static error of tens of picoseconds and moves vctrl by about 20 mV, and the 1 ns step comes on top of it. Started from the lock voltage for 2400 MHz, a run must first pull the oscillator to the modulator's mean frequency (doc/failures/loop-settling-resumed-preset.md). The pump is held off for the first 40 ns, and the reference is placed so that its edge at the PFD comes 1 ns ahead of the model's first div edge after that (0.15 ns is allowed for the source and the buffer). The run lasts a fixed 450 reference cycles, so that a loop that locks late, rings or drifts after lock misses the hold rows.

Every div edge after the wind clocks the logic once, so the first one is edge number `start` of the bit-true sequence (`logic.divider_sequence`), and the modulator's quantization phase is taken off each cycle's error at that edge's number. A run with a div edge within 0.5 ns of the end of its wind fails. On the typical and slow runs in Results the corrected error from cycle 200 on spread by 8.2 to 12.6 ps rms at these numbers, and by 417 to 418 ps rms with every number one higher or one lower.

`lock_us` is the latest of the three runs' locks and `hold_us` the shortest of their holds, and each run's own are printed as `settling1_lock_us`, `settling1_hold_us` and so on. A run's lock and hold are printed only when the means of its last two 100-cycle windows of the corrected error agree within 15 ps (`settling1_end_*` and so on). lock_us and hold_us are printed only when all three runs agree. Otherwise a line names the run and says why they are withheld.

## Transistor run

The transistor run holds every block on transistors. It starts from the final state of settling1, whose wind is the shortest: the band, and the control voltage, the pump output and the C1 node of the filter, read 8 ns after the last reference edge. The logic is the RTL in Icarus inside the same wrapper, which clocks it just after its reset once for each of settling1's start cycles and div edges (300 and 454 at typical and slow), so that the triangle and the modulator resume where the settling run stopped.

The pump is enabled from the start, so that its bias is at its operating point as in the settling run's locked end, and only the PFD waits for the reference. Its reference current stops while it is disabled, and its up and down currents then take 100 to 300 ns to come back (doc/failures/loop-model-agreement.md). The tank settles for 150 ns with the PFD disabled and the reference held low.

The whole run is one ngspice process in pipe mode, which stops at 150 ns and resumes once the reference and enable sources have their corners (`alter` of their PWL lists). At the stop, the last div edge whose word could be read is numbered by matching the words given after each div edge from 40 ns on against the bit-true sequence (`logic.divider_sequence`). Near u = 0.5 the sequence is almost periodic and can match at several places, so the place nearest the count of resumed cycles and of the div edges after the wind is taken. The divider's own start-up edges in the first few nanoseconds, which the wrapper drops or adds, are why the count alone is not used. The div edges after the stop are predicted from the bit-true words and the tank period over the last 4 div cycles, and the first one whose reference edge leaves 1 ns after the stop and 5 ns for the enable is the aligned edge. The reference is placed so that the error at that edge is the settling run's final phase error plus the modulator's quantization phase there, using the delay of the reference path measured on the settling run's first edge, and the PFD is enabled 5 ns before it. After 10 reference cycles the reference moves 1 ns earlier, and the run goes on for 40 more cycles, the 5 whole 8-cycle means that the model is compared over. In the model at typical those 5 means hold 94 % of the squared 8-cycle means of the step's response over 80 cycles; the rest is the slow undershoot of the filter's zero, about -130 ps from cycle 40 on, which neither 40 nor 56 cycles would follow to its end. Against 56 cycles, the tests' half-gain loop reads 33.0 % in place of 34.3 %, and a loop whose pump gives 83 % of its current 10.9 % in place of 11.0 %. The plan gave the run 60 cycles after the step, and 40 take about a fifth less CPU (doc/ci.md). `edge_prediction_ps` is the aligned div edge of the run less its prediction.

The quantization phase is the time by which the bit-true divider sequence leads or lags an ideal fractional divider: the VCO period (10 ns over the mean ratio) times the running sum of N less its mean, with its mean over 4096 cycles taken as zero. Over the first 3000 cycles in spread mode it moves the div edge between -610 and +670 ps and an 8-cycle mean of it between -150 and +160 ps, so the raw error cannot show lock within 100 ps over 10 cycles. The in-lock check therefore subtracts it.

| figure | meaning |
|---|---|
| in_lock_error_ps | largest distance of an 8-cycle mean of the corrected phase error from the settling run's corrected final value, over the first 10 cycles |
| word_errors | divider words of the run that differ from the bit-true sequence at the matched edge number |
| count_errors | divider cycles whose count of tank cycles differs from 16 + p, with p sampled 5 ns after the div edge that opens the cycle |
| step_ps | corrected phase error of the first cycle after the step, less the settling run's final value |
| vctrl_change_mv | mean vctrl over the 8 cycles after the step less its mean over the 8 cycles before it |
| right_sign | 1 when vctrl_change_mv has the sign of step_ps times the sign of the VCO gain |
| power_mw | mean power of the analog supply from the first aligned reference edge to the last |
| model_error_pct | agreement of the model with the step, below |

Each run keeps its waveforms in its folder as settling.txt, transistor.txt or whole.txt.

## Model agreement

The transistor run's phase step is compared with the z-domain model (doc/model.md). The bench builds the model's plant from its own oscillator fit (the lock band's curve and its load on vctrl) and from short runs of the pump bench's measurement code (lysynth/pump.py) at the same corner: the pump's up, down and leakage currents against its output voltage, the PFD's reset pulse and switch skew, and the filter's values.

The pump's currents are dc values with its output held by a source. In the loop the in node moves by 100 to 200 mV during a pulse of a nanosecond, and part of each pulse's charge stays on the pump's switch nodes, so the pump gives the filter 83 to 85 % of its dc current times the phase error at every corner (doc/failures/loop-model-agreement.md). The bench therefore runs the PFD and pump into the loop filter twice in one deck, at the fitted lock voltage with a capacitor of the fitted load for the varactors, once with div 500 ps late and once 500 ps early. The charge over 4 cycles after the first 2, late less early, over the 4 ns of phase error between them, is the pump's gain into the filter (`model_pump_gain_ua`). The plant's up and down currents are scaled by its ratio to the mean dc current at that voltage (`model_pump_ratio`), and a ratio outside 0.5 to 1.2 fails the run.

The model starts at the div edge of the last cycle before the step, with the transistors' phase error there and the pump output, C1 node and vctrl read at that instant. Its frequency offset is set so that the model, started the same way 8 cycles earlier, spans those 8 cycles in the transistors' time, which takes up the fit's small offset (`model_offset_mhz`). It then runs the same divider words with the same 1 ns step. Both error sequences are taken less the quantization phase and less the transistors' mean over the 8 cycles before the step, and `model_error_pct` is the rms difference of their 8-cycle means over the 40 cycles after the step, over the rms of the transistors' own 8-cycle means.

A loop that the model runs itself reads 0 % against the model, a loop with a 2 MHz fit offset reads under 5 %, and a loop with half the pump current reads over 20 % (tests/test_loop.py). A loop whose pump gives 83 % of its dc current reads 11 % against a plant on the dc currents and under 0.1 % against one scaled to that gain.

A run that is not in lock (in_lock_error_ps over 100 ps, or any word error) prints a line that says so and withholds right_sign, power_mw and model_error_pct, whose rows then fail.

## Whole run

`make lock-whole` runs the loop bench with `--whole` at tt, slow and fast side by side, under a copy of the configuration (build/lock-whole.toml, written by the target) whose loop bench allows 120 minutes, because a whole run passes the 45 minutes that CI gives the bench. Each corner fits its oscillator as above, then runs every block on transistors from the fitted lock voltage for 2400 MHz for 450 reference cycles, with the pump held off for the first 40 ns and the reference 1 ns ahead of the first div edge after that. The whole run still starts the logic at reset, because a start from a running state would need three whole runs a corner and each run's div edges numbered from its words, as in the transistor run. It therefore measures lock and hold by their earlier definitions and prints them as `lock_from_reset_us` and `hold_to_end_us` (the logic from reset, and hold to the run's last cycle), beside power_mw and count_errors. The two are withheld unless the run's end is settled as in the settling runs (`whole_end_*`). The scratch configuration holds only the rows that a whole run measures (lock_typical, hold_typical, lock, hold, power and loop_count), so its lock and hold rows read no value. The runs W2 to W5 below printed their lock and hold as lock_us and hold_us, by the earlier definitions. `make lock-plot` draws doc/lock_transient.png from its typical run folder.

## Phase error

Phase errors are taken at the PFD pins at vdd/2 (div minus ref, positive when div is late), pairing the edges in order from the first reference edge with the pump on. A 32-cycle window is stamped with the time of the reference edge of its last cycle. A run's lock is the stamp of the first window after which no 32-cycle mean of the phase error leaves its final value, the mean of the last 32 cycles, by more than 100 ps.

The phase error less the modulator's quantization phase at each cycle's div edge is the corrected error. Its mean over the last 32 cycles is the run's final value (`settling1_corrected_phase_ps` and so on), which the loop holds to within the modulator's own wander. A run's hold lasts from its lock to the reference edge of the first later cycle whose corrected error lies more than 100 ps from that final value, or to the last cycle when none does (`measure.hold`). Each cycle is judged alone, not a window mean, so a ring or a slip after lock ends hold. A drift ends it as well, because the final value is taken at the end of the drift. The earlier hold, which the whole run prints, is the last stamp minus the lock.

## Results

The figures below come from CI run AM, `bash .ci/run` in a clean clone at commit a999d74, with C1 of 70 units (doc/ci.md), with schematic transistors for every block and the divider extracted. Every row that the loop bench measures is met at the three corners. A run's hold margin is 100 ps less the largest distance of a cycle's corrected error from the final value after lock (`settling1_hold_margin_ps` and so on).

| figure | settling1, tt / slow / fast | settling2, tt / slow / fast | settling3, tt / slow / fast |
|---|---|---|---|
| start (cycles) | 300 | 1050 | 2000 |
| preset vctrl (V) | 0.812 / 0.852 / 0.792 | 0.779 / 0.822 / 0.755 | 0.773 / 0.816 / 0.749 |
| lock (us) | 0.470 / 0.550 / 0.470 | 0.440 / 0.511 / 0.440 | 1.660 / 1.671 / 1.660 |
| hold (us) | 4.07 / 3.99 / 4.07 | 4.10 / 4.03 / 4.10 | 2.88 / 2.87 / 2.88 |
| hold margin (ps) | 41.2 / 71.9 / 27.9 | 39.7 / 70.4 / 44.2 | 29.4 / 25.7 / 35.6 |
| means of the last two 100-cycle windows, corrected (ps) | -58.9, -56.1 / -73.1, -72.0 / -48.4, -45.4 | -57.5, -57.7 / -70.9, -73.1 / -47.9, -47.5 | 37.7, 47.6 / 36.4, 49.0 / 36.8, 43.3 |
| final phase error, raw and corrected (ps) | -64.0, -55.3 / -80.3, -71.6 / -53.3, -44.6 | -65.3, -58.7 / -81.0, -74.5 / -55.0, -48.4 | 63.9, 52.6 / 66.3, 55.0 / 58.5, 47.2 |
| CPU seconds | 132 / 126 / 139 | 135 / 129 / 139 | 137 / 129 / 137 |

lock_us is settling3's at every corner, 1.660, 1.671 and 1.660 us at tt, slow and fast against at most 2.5 us, and hold_us is settling3's too, 2.88, 2.87 and 2.88 us against at least 1.0 us. No run had a cycle leave the final value after lock, so every hold runs to the run's end. The corrected final value follows the triangle's direction, -45 to -74 ps while it falls and +47 to +55 ps while it rises, as the static error of a type-2 loop on a frequency ramp would; it is 10 to 20 ps larger than with C1 of 50 units (CI run AI), because the larger C1 lowers the loop's integral gain.

The least hold margin is 25.7 ps (settling3 at slow). With C1 of 50 units the loop's undershoot after the step was as deep as the 100 ps tolerance, and settling1 at tt held by 0.26 ps in CI run AI and missed by 0.48 ps once the divider's delay moved (doc/failures/loop-hold-undershoot.md).

CI run AO at commit 7abfe27, after the VCO's tail-gate capacitance grew from 11 to 36 pF, read lock_us 1.670, 1.671 and 1.660 us, hold_us 2.87, 2.87 and 2.88 us, and hold margins of 29.2 to 42.4, 24.3 to 72.5 and 27.9 to 44.0 ps at tt, slow and fast.

| transistor run | tt | slow | fast |
|---|---|---|---|
| resumed from | settling1, 754 cycles | settling1, 754 cycles | settling1, 754 cycles |
| in_lock_error_ps | 15.7 | 17.7 | 18.7 |
| word_errors, count_errors | 0, 0 | 0, 0 | 0, 0 |
| step_ps | 976.4 | 973.3 | 971.3 |
| vctrl_change_mv | 49.4 | 44.8 | 55.0 |
| right_sign | 1 | 1 | 1 |
| power_mw | 22.49 | 18.95 | 26.92 |
| model_offset_mhz | -0.81 | -0.23 | -0.66 |
| model_error_pct | 4.94 | 0.78 | 4.02 |
| edge_prediction_ps | 2.9 | 6.4 | 3.9 |
| accepted points, CPU seconds | 84,265, 534 | 83,570, 474 | 87,341, 603 |

The three settling runs took 404, 385 and 415 CPU seconds at tt, slow and fast, side by side in three processes, on a machine that ran every bench 1.3 to 1.9 times slower than in run AI (doc/ci.md). in_lock_error_ps reads 15.7 to 18.7 ps against its 100 ps limit.

The two-run form's figures below come from the release run, `signoff run signoff/lysynth.toml --release -j 4` in a clean clone at commit 50ace40, whose settling runs drove the Verilator divider that did not follow the RTL's words, so their lock, hold and corrected phases are not those of the product's sequence (CI run AG's are in the README), on the extracted divider and schematic transistors for every other block (doc/ci.md). model_error_pct compares the transistor run with the model. The CPU seconds are those that the bench prints for its own ngspice runs, with four runs of the release beside each other.

| figure | tt | slow | fast |
|---|---|---|---|
| fit: band | 13 | 8 | 20 |
| fit: lock vctrl (V) | 0.862 | 0.884 | 0.841 |
| fit: gain at lock (MHz/V) | 160.5 | 173.1 | 145.3 |
| fit: load on vctrl (pF) | 2.42 | 2.31 | 2.74 |
| fit: divider delay (ps) | 1,228 | 1,482 | 1,001 |
| settling: lock, logic from reset (us) | 0.547 | 0.617 | 0.966 |
| settling: hold to the run's end (us) | 4.00 | 3.93 | 3.58 |
| settling: means of the last two 100-cycle windows, corrected (ps) | -52.0, -50.8 | -68.9, -66.8 | -40.3, -41.1 |
| settling: settling_end_drift_ps (bound 15) | 1.2 | 2.1 | -0.9 |
| settling: final phase error, raw and corrected (ps) | -67.8, -65.8 | -83.3, -81.3 | -58.2, -56.3 |
| settling: reference path delay (ps) | 82.2 | 109.7 | 65.5 |
| settling: accepted points, CPU seconds | 100,080, 158 | 96,349, 154 | 103,568, 185 |
| transistor: in_lock_error_ps | 5.1 | 10.5 | 7.8 |
| transistor: word_errors, count_errors | 0, 0 | 0, 0 | 0, 0 |
| transistor: step_ps | 1001.6 | 982.3 | 988.2 |
| transistor: vctrl_change_mv | 46.0 | 38.7 | 47.8 |
| transistor: right_sign | 1 | 1 | 1 |
| transistor: power_mw | 18.98 | 17.96 | 19.96 |
| transistor: model_pump_gain_ua, model_pump_ratio | 82.3, 0.830 | 69.2, 0.849 | 100.2, 0.833 |
| transistor: model_offset_mhz | -0.15 | +0.58 | -0.53 |
| transistor: model_error_pct | 1.5 | 6.4 | 2.2 |
| transistor: accepted points, CPU seconds | 86,703, 728 | 86,002, 671 | 89,504, 793 |

In run N the settling runs locked 0.19 to 0.24 us later than run F's on the schematic divider, and that difference was not traced.

Registering the modulator's products (doc/logic.md) changed its first ratios after reset from 25, 23, 23, 25 to 24, 24, 25, 23, and that alone moved the settling run's lock. The loop bench at typical, `signoff sim signoff/lysynth.toml loop --corner tt` at commit 51a78ea, gave lock_us 0.547 us and hold_us 4.00 us against run N's 1.786 and 2.76 us, with the same fitted oscillator and a corrected final phase error of -65.8 ps against -65.2 ps. In run R's settling run at the same corner (commit 1d858c3) the phase error climbed from the 1.07 ns preset to 1.9 ns within six cycles and its 32-cycle mean still sat 53 ps from the final value at 1.8 us. On the new sequence it fell to -0.18 ns in the third cycle, and every 32-cycle mean from 0.55 us on stayed within 100 ps of the final value. The loop itself is unchanged, so lock_us depends by more than 1 us on how the modulator's first ratios add to the preset phase error. Its transistor run gave in_lock_error_ps 5.1, count_errors 0, right_sign 1, power 18.98 mW and model_error_pct 1.47 %.

In run N each settling run's end drifted by less than the 15 ps bound, by 9.9 ps at slow, and in the release run by at most 2.1 ps. model_agreement was 6.3, 19.6 and 14.5 % in CI run K (commit dc84a02), and its cause and fix are in doc/failures/loop-model-agreement.md. In run M (commit 6ff9ff9), with the comparison over 56 cycles after the step, it read 1.7, 8.9 and 3.2 %, the settling runs being the same.

Run W5 is `make lock-whole` at commit 21c694d: 450 reference cycles with every block on transistors at tt, slow and fast side by side, on the final divider (CML cells drawn compactly, DCVSL cells with keepers, coupled CML-to-CMOS shifter, extracted). Every row that it measures holds, and the target ended with status 0 after 44.7 minutes of wall time and 115 CPU minutes, beside `make crossings` and `make divider-window`. The settling-run column is the two-run form's settling run at tt in the CI run on the same design (doc/ci.md).

| figure | tt | slow | fast |
|---|---|---|---|
| lock_us | 0.550 | 0.712 | 1.531 |
| hold_us | 3.99 | 3.83 | 3.01 |
| whole_end_drift_ps (bound 15) | 1.7 | 4.5 | -0.3 |
| power_mw | 22.38 | 18.91 | 26.79 |
| count_errors | 0 | 0 | 0 |
| fitted delay to div (ps) | 1173 | 1455 | 921 |
| accepted points | 585,637 | 577,481 | 608,999 |
| CPU seconds | 2,179 | 1,915 | 2,468 |

At typical the whole run now locks with the settling run (0.550 us), where run W4 locked at 1.512 us after an undershoot of its phase error near 1 us. At fast it locks at 1.531 us, as in run W4 (1.538 us). The power rose by 0.22 to 0.58 mW against run W4, which is the divider's added current (0.14 to 0.31 mA, doc/layout.md, run H). doc/lock_transient.png is drawn from run W5's typical folder by `make lock-plot`.

Run W4 is `make lock-whole` at commit 4d94192: 450 reference cycles with every block on transistors at tt, slow and fast side by side, on the repaired VCO, the V/R CML bias and the redrawn divider (extracted). Every row that it measures holds, and the target ended with status 0. The settling-run column is the two-run form's settling run at tt (`signoff sim signoff/lysynth.toml loop --corner tt` at commit 6d72ed3, oscillator and dividers as their fitted phase model), whose transistor run gave power 22.01 mW and model_agreement 1.27 %. The z-domain model was not started from the preset for this run.

| figure | tt | slow | fast | settling run, tt |
|---|---|---|---|---|
| lock_us | 1.512 | 0.712 | 1.538 | 0.547 |
| hold_us | 3.03 | 3.83 | 3.01 | 4.00 |
| whole_end_drift_ps (bound 15) | 3.9 | 4.6 | -0.5 | |
| power_mw | 22.03 | 18.69 | 26.21 | |
| count_errors | 0 | 0 | 0 | |
| accepted points | 586,030 | 577,491 | 609,742 | |
| CPU seconds | 2,078 | 1,868 | 2,478 | |

The whole runs lock up to 1 us later than the settling run, because their phase error undershoots to about -180 ps near 1 us and returns slowly. The power rose from 18.97 mW (run W3) to 22.03 mW at typical with the V/R bias, which gives the CML tails 13.0 uA a unit at typical against the beta multiplier's 10.2 uA. The CPU figures are the bench's own, with the three corners side by side beside other runs. 
Run W3 is `make lock-whole LOCK_CORNERS=tt` at commit 3128ccb: 450 reference cycles with every block on transistors and the extracted divider, at typical alone. The slow and fast corners were not run at 450 cycles.

| figure | tt |
|---|---|
| lock_us | 1.698 |
| hold_us | 2.85 |
| whole_end_drift_ps (bound 15) | 3.3 |
| power_mw | 18.97 |
| count_errors | 0 |
| accepted points | 586,612 |
| CPU seconds | 5,640 |

The whole transistor loop locks 0.09 us earlier than run N's settling run at typical. The target ended with status 0.

Run W2 is `make lock-whole` at commit a25eaa3, before the divider was drawn: 350 reference cycles on the schematic divider, the three corners side by side at low priority beside CI runs F and G. The model column starts the model at each corner from the same preset (the band's own lock voltage on every filter node, the same initial phase error) with the plant of run F's blocks bench at that corner, and judges its errors as lock_us does. It was computed by a short script outside the project's benches, which was not kept.

| figure | tt | slow | fast |
|---|---|---|---|
| lock_us | 1.491 | 0.951 | 1.510 |
| hold_us | 2.05 | 2.59 | 2.03 |
| power_mw | 14.40 | 13.35 | 15.34 |
| count_errors | 0 | 0 | 0 |
| final phase error (ps) | -52.3 | -69.3 | -39.8 |
| accepted points | 456,847 | 450,231 | 474,594 |
| CPU seconds | 3,454 | 3,224 | 3,815 |
| model from the preset: lock_us, final phase error (ps) | 1.250, -54.5 | 0.970, -67.8 | 1.440, -44.6 |

Run W2's typical lock transient, on the schematic divider, was the picture before run W4. Run W, the same target at commit e421324 with the PFD before its switch gates had equal depth, locked at 1.481, 1.081 and 1.500 us. The typical run of Release 1, with the VCO before its settling fix, locked at 2.211 us and held 0.83 us in 300 cycles (doc/failures/loop-preset-offset.md).

Before the count check took the tank edge polarity that stays farther from div, a run of the loop bench at the fast corner (`signoff sim` at commit 8b1dd76) read 48 miscounted cycles out of 70 on a divider that counted right. Its div edges fell within 5 ps of the rising tank crossings, 197 ps from the falling ones, and the same waveforms read 0 with the falling crossings.
