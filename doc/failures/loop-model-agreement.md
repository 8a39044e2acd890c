# Loop: model agreement near its limit at the slow and fast corners

## Symptom

The loop bench's model_agreement row read 8.1, 19.2 and 20.3 % at tt, slow and fast against its 20 % limit (`signoff sim signoff/lysynth.toml loop --corner tt,slow,fast --samples 0` at commit f309d8d, extracted divider), so the row failed at fast. CI run K had read 6.3, 19.6 and 14.5 %. In the same runs vctrl moved 60.4 mV across the phase step at tt but only 24.7 mV at slow, and the model's frequency offset took on +0.26, +0.91 and +0.80 MHz.

## Cause

There were two causes, one in the transistor run and one in the model's plant.

The transistor run enabled the charge pump 5 ns before its first reference edge, 105 ns before the phase step. The pump's enable breaks its reference current, so its mirror gates sit far from their operating points while it is low (pb at 1.35 V against 0.65 V enabled, nb at 0.08 V against 0.69 V, tt), and only the 25 uA reference brings them back. Its up and down currents then take 100 to 300 ns to come back, the down current last. A deck outside the benches, with the bias cell and two pumps whose switches were held on and whose outputs were held at 0.85 V, enable rising at 20 ns, gave these times from the enable (schematics at commit f309d8d, each corner's header):

| corner | up at 50 % | up at 95 % | down at 50 % | down at 95 % |
|---|---|---|---|---|
| tt | 88 ns | 137 ns | 117 ns | 213 ns |
| slow | 146 ns | 209 ns | 179 ns | 299 ns |
| fast | 68 ns | 106 ns | 90 ns | 168 ns |

The transistor runs show the same. The charge that the pump gave the filter in each cycle was taken from the filter's nodes (C2 times the change of the in node, plus the currents through R1 and R3) and compared with the pump's dc current times the phase error. At tt the pump gave almost nothing in the first 5 cycles, and then a net up charge that rose from 3 to 42 fC a cycle in cycles 6 to 9 whatever the sign of the error. At fast it gave 84 to 94 fC a cycle of net up charge in cycles 7 to 9, against errors between -175 and +246 ps. At slow it gave 0.1, 4 and 22 fC in the first three cycles after the step, where the errors asked for 67, 34 and 69 fC. So the step was not taken in lock. At slow the transistors' vctrl followed the step 3 to 4 cycles late. At fast and tt the net up charge just before the step went into the frequency offset that the model takes on from the 8 cycles before the step.

With the pump biased from the start (below, commit 5bb03ca, same command), the same comparison gave between 83 and 91 % of the dc current times the error from the first cycle on, and model_agreement still read 13.1, 16.8 and 10.1 %. The model's pump is the pump bench's dc curves, taken with the output held by a source. In the loop the in node moves by 100 to 200 mV during a pulse of a nanosecond, and part of each pulse's charge stays on the pump's switch nodes. Decks outside the benches with the PFD and pump, driven through kit buffers with div 250 to 1000 ps late or early, measured the charge over 4 cycles (schematics at commit f309d8d):

| corner | dc current | into a source at 0.85 V | into the loop filter |
|---|---|---|---|
| tt | 99.1 uA | 94 to 96 % | 83 to 84 % |
| slow | 81.5 uA | 95 % | 85 % |
| fast | 120.3 uA | 95 % | 84 to 85 % |

The model with its pump currents scaled by 0.84 read 2.4, 8.5 and 2.9 % on the waveforms of the runs at commit 5bb03ca, which already biased the pump from the start.

The other candidates were smaller. The pump's up and down currents move by under 0.3 % from 0.45 to 1.25 V at every corner (loop-gain bench), so the current at the in node's voltage is not it. The varactors' load falls from about 2.9 to 1.7 pF across the control-voltage window, but vctrl stays within 0.80 to 0.96 V after the step, and the load sets only the pole of R3 near 28 MHz, far above the loop's crossover near 1 MHz. On the waveforms of commit f309d8d, a plant whose load follows vctrl as the loop-gain bench measured it moved model_agreement by under 0.2 points at every corner, and a load 10 % higher or lower by under 0.9 points.

## Fix

The transistor run enables the pump from the start, so that its bias comes from the operating point, as at the end of the settling run. The PFD alone waits for the reference, and a disabled PFD keeps both of its flops cleared, so the pump's switches stay in their dump position until then.

The loop bench measures the pump's gain into the loop filter at the corner (PFD, pump and filter with a capacitor of the fitted load, div 500 ps late and early) and scales the plant's up and down currents by its ratio to the dc current (doc/loop-run.md). The model itself is unchanged.

| figure | tt | slow | fast |
|---|---|---|---|
| model_agreement, commit f309d8d (%) | 8.1 | 19.2 | 20.3 |
| model_agreement, pump biased from the start, commit 5bb03ca (%) | 13.1 | 16.8 | 10.1 |
| model_agreement, plant at the pump's gain, commit 91879b5 (%) | 1.8 | 8.9 | 3.2 |
| model_pump_ratio, commit 91879b5 | 0.830 | 0.849 | 0.833 |
| vctrl_change_mv, commit f309d8d | 60.4 | 24.7 | 43.1 |
| vctrl_change_mv, commit 91879b5 | 40.8 | 33.4 | 41.4 |

The figures at commits 5bb03ca and 91879b5 come from `signoff sim signoff/lysynth.toml loop --corner C --samples 0`, one corner at a time, on the extracted divider. The slow corner keeps the largest difference, because the transistors settle more slowly than the model after the first 15 cycles. On the waveforms of commit 5bb03ca, a plant at the pump's gain read 8.7 % there with the fitted VCO gain and 5.2 % with a VCO gain 10 % lower. The fitted gain moved by only 0.9 to 1.6 % when the fit's later plateaus were cut from 100 to 60 ns, and the rest of the difference was not traced.

The settling run and the whole run still enable the pump together with the PFD, as the logic's cp_enable does at the start of acquisition, so their lock includes the pump's start. In the settling run at tt (commit f309d8d) the pump gave nothing for the first 6 cycles, and then up to 47 fC a cycle more than the errors asked for in cycles 9 to 12.
