# Whole-loop runs

The loop bench closes the whole PLL in one ngspice transient at one corner, in spread mode at 100 MHz, with the divider-word logic acting in d_cosim. It starts from preset codes and voltages with a 1 ns phase step and runs a fixed count of 300 reference cycles. The same bench can run any set of blocks as behavioural models, which is how the loop was first closed and how each block was brought in.

## Deck

| instance | cell | connection |
|---|---|---|
| xbias | bias | pd tied low |
| xvco, xcoil | vco, coil | band bits from a conb_1 tie cell, vctrl from the filter |
| xmmd | mmd | on the tank, word p0..p3 from the logic |
| xcml, xtspc, xout | cmlbuf, tspc2, outbuf | on the tank, clk_out loaded with 200 fF, enable tied high |
| xpfd | pfd | ref from a buf_2, div from the divider |
| xpump | chargepump | hold tied low, enable from a buf_2 |
| xfilter | loopfilter | between the pump output and vctrl |
| divctl | logic.instance() | mode 00, clocked by div, p0..p3 through buf_2 cells |

Every analog block is on the supply source `vdd`, and the kit cells and bridges are on `vdig`, both at `{vdd}`, so the analog power is measured alone. The reference is a 100 MHz PULSE source with 100 ps edges, through 50 ohm into a buf_2. The input of each buffer carries 5 fF of estimated wiring.

## Start

The band and the lock control voltage come from the VCO bench's `lock_point()` at the corner. The control voltage and the pump output are preset with `.ic`, and the tank is kicked by 0.1 V either side of vdd/2.

The pump is held off for the first 40 ns while the bias, the tank and the divider's input coupling settle. A short start run with the reference held low finds the first div edge after 40 ns. In the main run the reference is placed so that its edge at the PFD comes 1 ns ahead of that div edge (0.15 ns is allowed for the source and the buffer), and the pump is enabled 5 ns before it. Reference edges before that run with the pump off. The measured phase error of the first cycle is printed as `initial_phase_ps`.

## Figures

Phase errors are taken at the PFD pins at vdd/2 (div minus ref, positive when div is late), pairing the edges in order from the first reference edge with the pump on. A 32-cycle window is stamped with the time of the reference edge of its last cycle.

| figure | meaning |
|---|---|
| lock_us | stamp of the first window after which no 32-cycle mean leaves the final value by more than 100 ps, from the start of the transient |
| hold_us | last stamp minus lock_us |
| power_mw | mean power of the `vdd` source from lock to the last reference edge |
| accepted_points | time points of the transient |
| cpu_seconds | CPU time of the start run and the main run |
| vctrl_final | mean control voltage over the last 32 cycles |
| static_phase_ps | mean phase error over the last 32 cycles |
| count_errors | divider cycles whose count of tank cycles differs from 16 + p, with p sampled 5 ns after the div edge that opens the cycle |
| initial_phase_ps | phase error of the first cycle |

The final value is the mean of the last 32 cycles.

## Behavioural blocks

The models in behavioural/ are fitted at the corner of the run. The oscillator follows a quadratic in vctrl through the `lock_point()` frequencies of the band, and its varactor load is the capacitance of an AC run at the lock point. The pump takes its up and down currents from an operating point with its output held at the lock voltage. The divider is a counter that takes its word 7 input cycles after each output edge. It is compiled with the logic into one Verilator model, because an ngspice process can hold only one Icarus simulation, and a Verilator model beside it crashed ngspice. The PFD is a pair of XSPICE flip-flops with a 200 ps reset. The bias and the loop filter always stay on transistors and kit devices.

| option | effect |
|---|---|
| `--behavioural` | every block below as its model |
| `--transistor vco,mmd` | with `--behavioural`, these blocks stay on transistors (vco, mmd, pfd, pump, output) |
| `--cycles N` | N reference cycles after the first measured edge; under 64 cycles the run checks only the count and the direction of the first correction |
| `--filter FILE` | a trial filter (subcircuit `loopfilter_trial`) in place of the cell |

signoff passes the environment to the bench, so the options can be given through `LYSYNTH_LOOP`:

    LYSYNTH_LOOP="--behavioural --transistor vco" signoff sim signoff/lysynth.toml loop --corner tt

A run with any behavioural block prints which blocks were models on its standard error. Its figures are not transistor figures, and they stand for the lock rows only in the two-run form below.

## Short check

A run of fewer than 64 cycles is too short for the lock figures and prints instead `cycles`, `count_errors`, `initial_phase_ps`, `last_phase_ps`, `vctrl_change_mv` and `right_sign`. `right_sign` is 1 when the control voltage has moved in the direction that corrects the initial phase error, for the sign of the measured VCO gain.

## Corners

A whole transistor run of 300 cycles costs about 40 CPU minutes, more than the 30 minutes a corner after which the specification lets two runs serve in its place. The bench therefore runs the whole transistor loop at typical alone, which the rows lock_typical, hold_typical and power need. At the slow and fast corners it runs the two-run form: the settling run with every block but the bias and the filter as its model, fitted at that corner, which gives `lock_us` and `hold_us` (its other figures are printed as `settling_*`), followed by 12 reference cycles on transistors alone from the same preset point and phase step, which give `count_errors` and `right_sign`. The bench prints a line that says so before the figures. The rows loop_count and loop_correction of signoff/lysynth.toml hold the count at every corner and the direction of the correction at the slow and fast corners.

## Lock plot

`python3 -m lysynth plot` runs the typical loop through `signoff sim signoff/lysynth.toml loop --corner tt` and draws vctrl and the 32-cycle mean phase error from the waveform file that the run leaves in build/signoff/lysynth.sim.loop/spec/loop/tt/ into doc/lock_transient.png. `--from FOLDER` plots a finished run folder without running it again, and `--output FILE` writes elsewhere.

## Results

The deck at typical holds 301 MOSFETs: 265 in the analog blocks (divider 116, output buffer 30, pump 32, VCO 28, PFD 26, TSPC divide-by-two 17, bias 13, CML buffer 3) and 36 in six buf_2 cells. Every accepted time point takes about 3.75 Newton iterations, with the sparse and the KLU solvers alike, and the 8 ps step limit gives about 126 points a nanosecond. A 300-cycle run took 391,910 points and 3,490 CPU seconds (8.9 ms a point on a loaded machine, 6.3 ms alone), against the plan's estimate of 440,000 steps in 24 minutes at 250 devices. That is over the 30 minutes a corner after which the specification's two-run form applies, so the slow and fast corners use it and the bench's limit is 110 minutes.

All figures below are schematic transistors unless the blocks column says otherwise. CI runs A and B are runs of `bash .ci/run` in clean clones with an empty HOME: A at the last commit that changed a circuit or a bench, with its typical loop stopped by hand, and B at the commit before it, which differed only in the behavioural PFD that the typical run does not use.

| run | blocks on transistors | corner | cycles | lock_us | hold_us | power_mw | count_errors | accepted points | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| behavioural loop, `signoff sim` | bias, filter | tt | 300 | 1.354 | 1.69 | not measured | 0 | 472,300 | 406 |
| short check, outside signoff | all | tt | 13 | | | | 0 | 20,970 | 216 |
| whole loop, outside signoff | all | tt | 150 | 0.891 | 0.65 | 13.75 | 0 | 198,729 | 1,247 |
| whole loop, `signoff sim`, PFD without enable | all | tt | 300 | 2.211 | 0.83 | 13.72 | 0 | 391,880 | 3,418 |
| whole loop, CI run B | all | tt | 300 | 2.211 | 0.83 | 13.72 | 0 | 391,910 | 3,490 |
| whole loop, `signoff sim`, preset trimmed by +81 mV | all | tt | 280 | 2.341 | 0.50 | 13.72 | 0 | 366,000 | 3,460 |
| two-run form, CI run A, settling run | bias, filter | slow | 300 | 1.094 | 1.95 | | 0 | 471,694 | 373 |
| two-run form, CI run A, transistor run | all | slow | 13 | | | | 0 | 20,684 | 227 |
| two-run form, CI run A, settling run | bias, filter | fast | 300 | 1.374 | 1.67 | | 0 | 472,932 | 376 |
| two-run form, CI run A, transistor run | all | fast | 13 | | | | 0 | 21,464 | 259 |

In the short transistor runs of the two-run form the control voltage moved by +14 mV at slow and +79 mV at fast after the 1 ns phase step (div late), the direction that speeds up the VCO, so right_sign is 1 at both. Before the PFD had its enable input, the fast corner moved by -289 mV (doc/failures/loop-pfd-pairing.md).

The whole transistor run at typical locks at 2.211 us from an initial phase error of 1024 ps, with no miscounted divider cycle, and draws 13.72 mW in its analog blocks. Its hold time of 0.83 us misses the 1.0 us row. The 32-cycle mean phase error falls from +1.2 ns through zero to about -450 ps at 1.2 us and then creeps back to its final -137 ps along the slow R1 C1 tail, The preset left the VCO about 13 MHz under the lock point, but a run whose preset was trimmed by the start run's own frequency error settled no faster, so the cause is still open (doc/failures/loop-preset-offset.md). doc/lock_transient.png shows this run (generated by `python3 -m lysynth plot --from` on the CI run's folder).

The behavioural loop settles with a static phase error of -48 to -67 ps. The whole transistor run ends at -137 ps, which points at a net sink at the pump output or an asymmetry of the up and down pulses, not yet traced.

The swaps of single blocks into the behavioural loop were not run as a recorded series, and no loop has been run at the crossings. CI run B took 71 minutes of wall time on 8 cores, on a machine that was also running two other loop simulations. CI run A took 22 minutes without its typical loop.
