# lysynth datasheet

lysynth is a fractional-N clock synthesizer IP for the main clock of a system on chip, in SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C). From a 100 MHz or 90 MHz reference it makes a 1.2 GHz CMOS clock, with an optional down-spread of 4500 ppm at 31.5 kHz for EMI. A banked complementary LC VCO at 2.4 GHz drives a four-cell Vaucher multi-modulus divider (16 to 31) directly. A single-bit third-order CIFB sigma-delta modulator, fed by an 18-bit triangle generator in spread mode, sets the divider ratio once per reference cycle. The control logic powers the loop up, finds the VCO band, detects lock and loss of lock, and is programmed over APB3.

```
ref_clk --> PFD --> charge pump --> loop filter --vctrl--> LC VCO (5-bit bank) --+--> CML buffer --> TSPC /2 --> output buffer --> clk_out
 100 MHz     ^                                                  2.4 GHz         |                                                1.2 GHz
 or 90 MHz   |                                                                  |
             +---- div_clk <-- Vaucher divider 16 to 31 (CML, CML, DCVSL, DCVSL) <--+
                      |                    ^ p[3:0]
                      +--> control logic (sequencer, band search, lock detect, triangle, CIFB modulator, APB3 registers)
```

## Pins

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V analog supply and ground (VCO, divider, buffers, PFD, pump, bias) |
| vdig | supply | 1.8 V supply of the control logic (sky130_fd_sc_hd), on vss |
| ref_clk | in | reference clock, CMOS, 100 MHz (integer and spread modes) or 90 MHz (fractional mode) |
| rst_n | in | asynchronous reset, active low |
| psel, penable, pwrite, paddr[5:0], pwdata[31:0] | in | APB3 access on ref_clk |
| prdata[31:0], pready, pslverr | out | APB3 read data, ready (no wait states), refused write |
| clk_out | out | 1.2 GHz CMOS clock, specified into 200 fF, gated by the output enable through two flip-flops of the output clock |
| lock | out | lock indication (ref_clk domain) |
| irq | out | status interrupt, the OR of the conditions enabled in CONTROL, registered |

The logic drives the analog part through internal nets: pd, cp_enable, hold, band[4:0], p[3:0] and out_enable, each straight from a flip-flop, and takes the divider's output back on two pins, div_clk for the modulator and word_clk for the word register (doc/logic.md). Both pins must be wired from the one div net, with arrival times that differ by less than 0.2 ns, as the flow's constraints assume.

## Registers

The register block is an APB3 slave on ref_clk with 32-bit registers at byte addresses. The fields, reset values, ranges and write rules are given in doc/registers.md.

| address | name | access | contents |
|---|---|---|---|
| 0x00 | CONTROL | read-write | power-down, mode, relock, interrupt enables |
| 0x04 | STATUS | read, write one to clear | lock, output gate, calibration failure, sequencer state, loss of lock, refused write |
| 0x08 | FRACTION | read-write while powered down | fractional word and base |
| 0x0C | SPREAD_TOP | read-write while powered down | top of the triangle and spread base |
| 0x10 | SPREAD_BOTTOM | read-write while powered down | bottom of the triangle |
| 0x14 | SPREAD_STEP | read-write while powered down | triangle step |
| 0x18 | BAND | read-only | bank code, last search count, edge difference |

## Modes and frequency plan

| mode (CONTROL.mode) | reference | N | VCO | clk_out |
|---|---|---|---|---|
| integer (1x) | 100 MHz | 24 | 2400 MHz | 1200 MHz |
| fractional (01) | 90 MHz | 26.667, toggling 26 and 28 | 2400 MHz | 1200 MHz |
| spread (00) | 100 MHz | 24.000 to 23.892, toggling 23 and 25 | 2400 to 2389.2 MHz | 1200 to 1194.6 MHz, 31.5 kHz triangle |

After reset the IP is powered down in integer mode (CONTROL.pd set). Clearing pd starts the sequencer. It waits 2 us for the bias, searches the bank with the pump off and vctrl held at vhold (five bits from the MSB, each by counting div_clk over 256 reference cycles, then a neighbour comparison), releases the hold, enables the pump, and asserts lock and opens the output gate after 4 windows of 64 reference cycles without a cycle slip. A slip clears lock and closes the gate, and, with CONTROL.relock set, starts a new search. A loop that has not locked 20 us after the hold is released is searched again, and a second failure sets STATUS.cal_fail. Switches between integer and spread mode are accepted while running, and every other change of mode or word only while powered down.

## Electrical characteristics

Conditions: tt is typical process at 1.8 V and 27 C, slow is ss at 1.71 V and 125 C with high resistors and capacitors, fast is ff at 1.89 V and -40 C with low resistors and capacitors. Every figure below comes from CI run AO (`bash .ci/run` in a clean clone at commit 7abfe27, doc/ci.md) unless it names another run. Transistor figures are schematic transistors for every block except the divider, which is simulated from its extracted layout. Model figures come from the z-domain model fitted at the same corner to that run's block benches. Jitter and phase noise are estimates from the impulse sensitivity function and .noise, not measurements of a noisy transient.

### Frequency synthesis

| parameter | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| VCO bank, lowest frequency (GHz) | at most 2.35 | 2.140 | 2.058 | 2.234 | vco bench, transistors |
| VCO bank, highest frequency (GHz) | at least 2.45 | 2.657 | 2.586 | 2.736 | vco bench, transistors |
| least overlap of adjacent bands inside 0.45 to 1.25 V (MHz) | at least 0 | 87.4 | 83.7 | 86.2 | vco bench, transistors |
| band margin over -40 to 125 C after calibration (MHz) | at least 0 | 34.5 | 39.0 | 27.5 | vco bench, transistors |
| largest voltage across a terminal pair of a 1.8 V device that the tank reaches (V) | at most 1.95 | 1.829 | 1.753 | 1.927 | vco bench, transistors, extracted divider |
| VCO tail, drain-source less saturation voltage (mV) | at least 50 | 306.0 | 89.0 | 490.8 | vco bench, transistors |
| error of the band search's first count after power-up (share of the band step) | at most 0.25 | 3e-7 | 1e-8 | 5e-7 | vco bench, tail current error times the measured pushing |
| VCO tail-current pushing (MHz per %) and supply pushing (MHz/V) | | -0.338, -97.8 | -0.245, -117.6 | -0.468, -83.1 | vco bench, transistors |
| lock band, VCO gain at vhold (MHz/V) | | 161.3 | 176.7 | 145.8 | vco bench, transistors |
| divider ratios 16 to 31 at 2.7 GHz, miscounted ratios | 0 | 0 | 0 | 0 | divider bench, extracted divider |
| the same at slow in each of 5 fixed-seed mismatch samples | 0 | | 0 | | divider bench, extracted divider |
| least time from a modulus edge to the clock edge that captures it (ps) | at least 100 | 202.6 | 243.7 | 176.2 | divider bench, extracted divider, no mismatch; 56.8 ps in the worst slow sample |
| divider CML swing less the input that switches a pair fully (mV) | at least 50 | 179.2 | 77.3 | 237.2 | divider bench, extracted divider |
| divider's word window after div (ns) | | 0.07 to 2.64 | 0.10 to 2.46 | 0.07 to 1.86 | `make divider-window` at commit fdd9e4f, extracted divider |
| highest divider input that counts every ratio (GHz) | | | 2.7 to 3.0 | | `make divider-fmax` at commit 5bae7a9, extracted divider |
| spread (ppm down) | 4300 to 4700 | 4527 | 4531 | 4523 | model |
| spread-mode peak reduction at 1.2 GHz, 100 kHz RBW (dB, stretch) | at least 15 | 14.96 | 14.96 | 14.96 | model |

### Loop dynamics

| parameter | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| closed-loop peaking, integer mode (dB) | at most 2.5 | 0.93 | 0.73 | 1.20 | model on the loop-gain bench, pump's measured charge ratio |
| closed-loop peaking, fractional mode (dB) | at most 2.5 | 1.01 | 0.79 | 1.29 | model on the loop-gain bench, pump's measured charge ratio |
| crossover (MHz) and phase margin (deg) at the nominal lock point, measured pump gain | 0.9 to 1.1, at least 60 at tt | 0.992, 67.0 | 1.043, 66.9 | 0.957, 66.8 | model on the loop-gain bench |
| charge pump current (uA) and its charge into the filter at 0.85 V over its dc current | | 123.8, 0.813 | 101.9, 0.834 | 150.3, 0.809 | pump bench, transistors |
| lock time from the preset with a 1 ns phase error, latest of three modulator starts (us) | at most 2.5 | 1.670 | 1.671 | 1.660 | settling runs (PFD, pump, filter and bias on transistors) |
| hold from lock to the first cycle 100 ps from the final phase, shortest of the three (us) | at least 1.0 | 2.87 | 2.87 | 2.88 | settling runs; no cycle left the final phase before the run's end, with 24.3 ps to spare at the least |
| whole transistor lock from the preset (us) | at most 2.5 | 0.550 | 0.712 | 1.531 | run W5, `make lock-whole` at commit 21c694d, transistors, extracted divider, with C1 of 50 units; not rerun with 70 |
| cold start to lock, band search included (us, stretch) | at most 40 | 24.59 | 24.62 | 24.28 | model |
| model against transistors on a 1 ns step (%) | at most 20 | 4.9 | 0.9 | 4.0 | transistor run against the model |

### Noise and spurs

| parameter | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| integrated jitter at 1.2 GHz, 10 kHz to 20 MHz, integer mode (ps rms, estimate) | at most 1.5 | 0.476 | 0.445 | 0.642 | model, at the lock band's nominal point, the tail-filter resistor's thermal noise counted by a plain resistor |
| the same at the worse end of the lock range that the band search can leave (ps rms, estimate, project row) | at most 1.5 | 0.494 | 0.453 | 0.659 | model, high end at tt and slow, low end at fast (doc/noise.md, Lock range) |
| its VCO tail and bias share at the nominal point (ps rms, estimate) | | 0.371 | 0.216 | 0.597 | model, tail noise through the measured pushing |
| reference spur, integer mode (dBc) | at most -40 | -95.5 | -98.2 | -99.2 | pump bench with the VCO's gain, transistors |
| reference spur, worst of 10 mismatch samples at tt (dBc) | at most -40 | -78.6 | | | pump bench, transistors |
| largest fractional spur at 90 MHz with benched pump mismatch (dBc) | at most -40 | -49.0 | -49.7 | -48.1 | model, with the divider's word-dependent delay |
| quantization share of the jitter in fractional mode, 10 kHz to 20 MHz (ps rms, estimate, project row) | at most 1.5 | 11.0 | 10.9 | 11.3 | model; not met, in signoff/pending |

### Output and power

| parameter | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| clk_out periods that are not two VCO periods, 64 cycles | 0 | 0 | 0 | 0 | output bench, transistors |
| clk_out swing, least high less highest low (% of vdd) | at least 90 | 103.2 | 103.0 | 102.7 | output bench, transistors |
| analog supply power in lock (mW) | at most 36 at tt | 22.50 | 18.96 | 26.93 | transistor run, transistors |
| divider current (mA) | | 5.97 | 5.02 | 7.13 | divider bench, extracted divider |
| output path current (mA) | | 2.60 | 2.18 | 3.05 | output bench, transistors |
| logic power at the typical Liberty, 100 MHz clocks (mW) | at most 36 | 11.46 | | | flow bench (doc/logic.md, Results), detail-routed and extracted, simulated spread-mode lock |
| analog and logic power (mW, goal total_power_mw) | at most 36 | 33.96 | | | the transistor run's 22.50 mW and the flow bench's 11.46 mW |
| logic setup slack, worst of slow and fast, 5 % derate (ns) | at least 0 | 0.575 | | | flow bench, extracted; the word ports constrained to the divider's window of 0.10 to 1.86 ns |
| logic hold slack, worst of slow and fast (ns) | at least 0 | 0.144 | | | flow bench, extracted; 0 routing and antenna violations |

### Modulator comparison

A MASH 1-1-1 runs in the model's loop beside the product's CIFB, on the same plant (doc/model.md, Modulator comparison). It has no RTL. Model figures on the plant files of CI run N, `python3 -m model PLANT` at commit 005913a:

| parameter | limit | CIFB, tt / slow / fast | MASH 1-1-1, tt / slow / fast | better |
|---|---|---|---|---|
| fractional spur, benched and worst-sample mismatch (dBc) | at most -40 | -50.5 / -51.1 / -49.4 | -52.0 / -53.2 / -51.4 (no tone over the floor; bound) | MASH |
| quantization share of the jitter, fractional mode (ps rms, estimate) | at most 1.5 | 11.2 / 10.9 / 11.7 | 1.22 / 1.16 / 1.33 | MASH |
| divider ratios asked | 16 to 31 | 23 to 28 | 21 to 30 | CIFB |
| spread (ppm down) | 4300 to 4700 | 4521 / 4524 / 4518 | 4516 / 4520 / 4513 | neither |

With the final divider's word-dependent delay in the plant (CI run AD), the MASH's quantization share reads 3.47 / 3.61 / 2.54 ps and its fractional spur -42.0 / -41.6 / -45.2 dBc, while the CIFB's spur moves by under 0.1 dB, because its two words in each mode differ in p1 alone. The CIFB's poles, which keep a single-bit loop stable, leave 25 to 27 dB more noise gain below 5 MHz than (1 - z^-1)^3, and its two-level output steps the ratio by 2, so in fractional mode the product's jitter is set by its modulator. The MASH's margin on the fractional spur shrinks with the pump's mismatch, and its steps of up to 7 ratios move the divider's edge with p0 and p1 nearly every cycle.

A narrower loop brings the CIFB's share down to 1.5 ps only near an eighth of the bandwidth, within the spread of single records, and the specification sets a 1 MHz loop and a single-bit modulator. With the pump current and every filter capacitance scaled together, so that the margin stays at 64 to 66 degrees, the model's CIFB share on the typical plant reads 3.64, 1.95 and 1.71 ps at 0.5, 0.3 and 0.25 of the bandwidth and 1.46 ps at an eighth, where single records range from 0.95 to 3.78 ps (estimates, `make quantization-bandwidth` on the typical plant of the blocks bench at tt, commit 69770d4, Loop model, section "Quantization share at narrower loop bandwidths").

## Plots

![Bank at typical: 32 bands against vctrl](tuning_curves.png)

The tuning curves (tuning_curves.png) come from the blocks bench at typical of CI run AO (commit 7abfe27), with every block on transistors and the divider from its extracted layout, and were drawn by `python3 -m lysynth plot-blocks` from that run's folder. The bench reads each band 2 to 4.5 ns after its start, a few MHz above its settled frequency (signoff/pending, blocks-bank-early).

![Typical lock transient: vctrl and the 32-cycle mean phase error](lock_transient.png)

The lock transient (lock_transient.png) is run W5's typical run (`make lock-whole` at commit 21c694d, every block on transistors, the extracted divider, 450 cycles, with C1 of 50 units), drawn by `make lock-plot`. The dotted line is lock_us.

![Closed-loop phase noise at 1.2 GHz by source, typical, integer mode](phase_noise.png)

The phase noise by source (phase_noise.png) is the model's estimate, from simulated sensitivities and device noise, on the plant file of the same blocks run, drawn by `python3 -m lysynth plot-blocks`. Its total, 0.476 ps, is the jitter row's figure of that run at the nominal lock point.

![Drawn divider, 435 um by 102.5 um](mmd_layout.png)

The drawn divider (mmd_layout.png) was drawn by `python3 -m lysynth.layout_plot` from build/layout/mmd.gds at commit fdd9e4f.

## Changes from the published design

lysynth takes its architecture from the published multi-mode synthesizer (Yuan Lin and Xiang Lulu, "Design of Multi-Mode Frequency Synthesizer for System Level Clocking", Procedia Engineering 29, 2012): the PFD, pump, third-order filter, banked LC VCO with a binary capacitor array, the mode codes (00 spread, 01 fractional, 1x integer), the CIFB modulator with the noise-transfer poles of its section 3.2, and the triangle generator of its section 3.3 at 31.5 kHz and 0 to -4500 ppm. Four things changed.

| item | published design | lysynth | reason |
|---|---|---|---|
| rate | 5 GHz VCO, a prescaler by two, 2.5 GHz at the divider | 2.4 GHz VCO driving the divider directly, 1.2 GHz output through a TSPC divide-by-two | the IP makes an SoC's main clock at 1.2 GHz, which a 2.4 GHz VCO gives through one divide-by-two, and the drawn divider already needs CML first cells (5.7 mA in all at typical) to count at 2.7 GHz at the slow corner |
| reference | 18 to 39 MHz (25 MHz integer, 30 MHz fractional examples) | 100 MHz for integer and spread modes, 90 MHz for fractional mode | the SoC's two crystal options; at 100 MHz the 1 MHz loop bandwidth is a hundredth of the reference |
| divider depth | seven DCVSL 2/3 cells, 64 to 127 | four 2/3 cells, 16 to 31, the first two in CML and the last two in DCVSL | N is 24 and 26.667 at these references, and the first cells at 2.4 to 2.7 GHz need CML in SKY130 |
| supply | 1.2 V, 0.13 um CMOS | 1.8 V plus or minus 5 %, SKY130 | the kit's core devices are rated for 1.8 V |

The published design's 28 mW and 1.4 ps are context, not targets.

## Rows not met

| row | best figure | reason |
|---|---|---|
| divider_device_stress (drawn divider) | 2.140 V at fast (run AO, commit 7abfe27) | a DCVSL series node falls below ground while both its devices are off |
| peak_reduction (stretch) | 14.96 dB at tt (run AO) | a plain triangle gives 14.96 dB at every corner; a shaped profile is not built |
| mash_quantization (project row) | 2.17 ps at fast (run AO) | the model moves every div edge by the divider's word-dependent delay, and the MASH moves p0 and p1 nearly every cycle; the product ships the CIFB |
| cifb_quantization (project row) | 10.9 ps at slow (run AO) | the single-bit CIFB's noise transfer and its step of 2 in the ratio; with the loop narrowed and its margin kept, the model reaches 1.71 ps at a quarter of the bandwidth and 1.46 ps at an eighth, inside the spread of single records (`make quantization-bandwidth`); the MASH reads 2.17 to 3.42 ps with the divider's word-dependent delay (run AO), but the specification sets the CIFB |

signoff/pending lists every open item with its reason, including the findings of the Release 3 and Release 4 reviews whose repair is not built yet.
