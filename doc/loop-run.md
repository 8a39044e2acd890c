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

The deck at typical holds 301 MOSFETs: 265 in the analog blocks (divider 116, output buffer 30, pump 32, VCO 28, PFD 26, TSPC divide-by-two 17, bias 13, CML buffer 3) and 36 in six buf_2 cells. Every accepted time point takes 3.75 Newton iterations, with the sparse and the KLU solvers alike, and the 8 ps step limit gives 126 points a nanosecond. The 150-cycle run below took 6.3 ms of CPU a point, so a run of 260 cycles (about 333,000 points) needs about 35 CPU minutes, against the plan's estimate of 440,000 steps in 24 minutes at 250 devices. That is over the 30 minutes a corner after which the specification's two-run form applies. On a loaded machine the first whole 260-cycle run at typical passed the bench's 45-minute limit and was stopped before it finished.

| run | blocks on transistors | corner | cycles | lock_us | hold_us | power_mw | count_errors | accepted points | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| behavioural loop | bias, filter | tt | 300 | 1.354 | 1.69 | 0.063 (bias only) | 0 | 472,300 | 406 |
| short check | all | tt | 13 | not measured | not measured | not measured | 0 | 20,970 | 216 |
| whole loop | all | tt | 150 | 0.891 | 0.65 | 13.75 | 0 | 198,729 | 1,247 |

In the behavioural loop the initial phase error was 1013 ps, and it ended at vctrl 0.834 V with a static phase error of -48 ps. The 32-cycle mean phase error overshoots to -200 ps at 0.7 us and then creeps back towards its final value with the slow time constant of the R1 C1 zero, which sets the lock time.

In the short check on transistors the initial phase error was 1026 ps and every divider cycle counted the ratio the logic asked for. The control voltage rose by 104 mV in 13 cycles, the direction that speeds up a late divider (right_sign 1). The phase error still grew to 1487 ps because the VCO ran at 2387 MHz at the preset control voltage, 13 MHz below the lock point that `lock_point()` found with lighter loads on the tank, and the varactors moved vctrl by about 40 mV while the tank started.

The whole loop on transistors locked at typical 0.89 us after the start of the transient, from an initial phase error of 1026 ps, with no miscounted divider cycle. It was run for 150 cycles only, so its hold time of 0.65 us is set by the end of the run and does not meet the 1.0 us row. It ended at vctrl 0.828 V with a static phase error of -394 ps (div early), against -48 ps in the behavioural loop, which points at a net sink of about 4 uA at the pump output or an up and down pulse asymmetry. The analog blocks drew 13.75 mW in lock. doc/lock_transient.png shows this run: the control voltage carries the tank's feedthrough through the varactors, and the 32-cycle mean phase error falls from 1.2 ns to -450 ps by 1.0 us and stays there.

The swaps of single blocks into the behavioural loop have not been run, and no loop has been run at the slow and fast corners or at the crossings.
