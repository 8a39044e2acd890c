# Loop filter

The loop filter is a third-order passive network of res_high_po resistors and cap_mim_m3_1 capacitors. The charge pump drives node `in`, where C1 in series with R1 and C2 go to ground. R3 joins `in` to `vctrl`, and C3 goes from `vctrl` to ground. The varactors of the VCO hang on `vctrl` as well, so their capacitance Cv adds to C3.

## Values

| element | value at typical | made of |
|---|---|---|
| R1 | 9.61 kOhm | 3 units of res_high_po_0p35, l = 2.25 um |
| C1 | 127.3 pF | 70 units of cap_mim_m3_1, 30 um x 30 um |
| C2 | 0.50 pF | cap_mim_m3_1, 15.5 um x 15.5 um |
| R3 | 1.99 kOhm | res_high_po_0p35, l = 1.03 um |
| C3 | 0.50 pF | cap_mim_m3_1, 15.5 um x 15.5 um |
| Cv | 2.56 pF | VCO varactors at the nominal lock voltage, 0.85 V (2.74 pF at the low end of the lock range) |
| Icp | 123.8 uA | 5 units of the pump's 25 uA reference in each source |

The charge pump holds 2/15 of vdd across a replica of R1 built from the same three units, and mirrors that current by 5 into its up and down sources. The product Icp R1 is therefore (10/15) vdd, 1.20 V at 1.8 V, and it moves only with the supply, the resistor match and the pump's mirror accuracy. Icp alone follows the sheet resistance (101.9 uA at the slow corner, 150.4 uA at the fast corner). The values in this section come from the loop-gain and pump benches at tt, slow and fast in CI run AI (commit 69770d4, doc/ci.md), on the schematic, except C1, which comes from the loop-gain bench in CI run AM (commit a999d74).

## Charge into the filter

The loop sees the charge that reaches the filter, not the pump's dc current. While a pump pulse lifts node `in` (50 fC onto C2 and the varactors behind R3 moves it by tens of millivolts), the pump's own output and switch nodes follow it and keep part of the charge, and the up source loses headroom near the top of the window. The loss therefore grows with the pulse's charge, though not in exact proportion, so the share depends a little on the phase error.

The pump bench measures the share at each corner (`charge_gains` in lysynth/pump.py). Two copies of the PFD, pump and filter, loaded by 2.6 pF for the varactors, run with div 500 ps late and 500 ps early at 100 MHz, and the difference of their charges over 4 cycles after 2, over 2 x 500 ps x 4, is the charge gain. It is taken at 0.45, 0.85, 1.05 and 1.25 V, and its ratio to the mean dc current there is interpolated along the pump's curves and held beyond the end points. Every plant file, and so every model row, takes the pump's dc curves times that ratio (`plant_pump`), and the model refuses a plant whose pump lacks it.

| corner | at 0.45 V | at 0.85 V | at 1.05 V | at 1.25 V | Icp | Icp R1 |
|---|---|---|---|---|---|---|
| tt | 0.799 | 0.813 | 0.810 | 0.761 | 123.8 uA | 1.190 V |
| slow | 0.794 | 0.834 | 0.832 | 0.728 | 101.9 uA | 1.129 V |
| fast | 0.807 | 0.809 | 0.792 | 0.782 | 150.3 uA | 1.250 V |

## Equations

With the pump's charge ratio eta, the VCO gain Kvco in Hz/V and the divider ratio N = 24, the open-loop gain is

    G(s) = eta Icp Kvco Z(s) H3(s) exp(-s T/2) / (N s)

    1/Z(s) = s C2 + 1/(R1 + 1/(s C1)) + 1/(R3 + 1/(s C3'))
    H3(s)  = 1/(1 + s R3 C3'),   C3' = C3 + Cv

where Z is the impedance at `in`, H3 the transfer from `in` to `vctrl`, and exp(-sT/2) the sampling delay of the PFD at T = 10 ns. Near crossover Z is close to R1, so

    fc = eta Icp R1 Kvco / (2 pi N)

For fc = 1 MHz at typical, with eta = 0.81 and Kvco = 162 MHz/V at the nominal lock voltage, Icp R1 must be 1.15 V. A mirror of 5 gives 1.20 V, and the whole G(s) then crosses at 0.99 MHz, because C2 and H3 take a little of the gain near fc. A mirror of 4 (0.96 V) crossed at 0.82 MHz on the measured ratio. The zero 1/(2 pi R1 C1) lies at 130 kHz, 7.6 times below fc. The second pole, from R1 with C1 in series with C2 + C3', lies near 5 MHz, and the pole of R3 with C3' near 26 MHz. Because Cv is several times C3, the second pole is set mostly by the varactors, and C2 is kept small so that the first two poles stay about a decade either side of fc. With the zero at 182 kHz (C1 of 50 units) the loop had 64.2 degrees at tt, and its phase error after a 1 ns step undershot the final value by about 100 ps, as deep as the hold row's tolerance on single cycles, so the hold at tt was met or missed by a picosecond (doc/failures/loop-hold-undershoot.md). C1 of 70 units lowers the zero without moving the crossover, which Icp R1 and Kvco set, and the settling runs' undershoot then leaves the hold 24 to 72 ps in CI run AO (doc/loop-run.md). The zero does not track the crossover across corners, because C1 is MIM and R1 poly, so fc over the zero is 7.6 at tt, 10.4 at slow and 5.6 at fast. The lower integral gain suppresses the VCO's low-offset noise less, which raised the jitter estimate by 13 to 15 % (CI run AM against AI). The VCO's tail filter therefore has its pole near 30 kHz, below the zero (doc/blocks.md), and the jitter reads at most 0.494, 0.453 and 0.659 ps at tt, slow and fast over the lock range's two ends (model, estimate, CI run AO, doc/noise.md). C1 takes 63,000 um2.

## Crossover and margin

The loop-gain bench judges the rows at tt. loop_crossover and loop_margin are taken at the control voltage where the lock band gives 2400 MHz, and the peaking rows at the worse end of the lock range that the band search can leave. The figures come from CI run AO (commit 7abfe27), on the schematic (model G(s) on the bench's measured blocks).

| corner | lock band | nominal vctrl | Kvco, nominal | Cv, nominal | fc, nominal | margin, nominal | peaking, integer | peaking, fractional | lock range |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 0.851 V | 162.1 MHz/V | 2.56 pF | 0.992 MHz | 67.0 deg | 0.93 dB | 1.01 dB | 0.742 to 0.953 V |
| slow | 7 | 0.887 V | 176.6 MHz/V | 2.24 pF | 1.043 MHz | 66.9 deg | 0.73 dB | 0.79 dB | 0.709 to 0.903 V |
| fast | 20 | 0.907 V | 148.5 MHz/V | 2.64 pF | 0.957 MHz | 66.8 deg | 1.20 dB | 1.29 dB | 0.780 to 1.000 V |

The peaking is largest at the low end of the lock range, where the varactors load vctrl most. Before the pump was sized on its charge ratio, the loop crossed at 0.82 MHz with 64.4 degrees on the measured ratio (Release 4 review), and the peaking rows read 0.15 to 0.18 dB higher. With C1 of 50 units (CI run AI) the margins were 64.2, 64.9 and 63.0 degrees and the integer peaking 1.27, 1.00 and 1.63 dB.

## Loop-gain bench

The peaking rows are judged by the loop-gain bench (`python3 -m lysynth loopgain`), which measures at its corner every block that sets the loop's linear gain and runs the model's G(s) on them. It takes a few CPU minutes a corner, so the fault on C1 reruns it rather than the blocks bench. The bench starts from the band that the VCO bench's search chose and measures that band's staircase with its neighbours at vhold. The search reads each band 2.5 ns after a kick, up to 8 MHz from the settled plateaus at the fast corner, so where the staircase puts a neighbouring band nearer 2400 MHz the bench measures that band's staircase and takes it, and prints the search's band as search_band. A staircase that puts a band further away nearer, or two staircases that each put the other band nearer, stop the bench. At the fast corner in CI run AD the search chose band 19 at 2401.7 MHz while the staircase read 2409.4 MHz for it and 2396.0 MHz for band 20, and the bench stopped on that check before this rule.

| measurement | how |
|---|---|
| pump up, down and leakage currents against the output voltage, and vhold | operating point and dc sweeps from 0.35 to 1.35 V with the output held by a source |
| pump charge ratio | the pump bench's charge-gain run at 0.45, 0.85 and 1.25 V, as above |
| R1, C1, C2, R3 and C3 | two AC tests of the filter at 1 MHz and 100 MHz |
| reset pulse and switch skew | PFD driving the pump at aligned 100 MHz inputs through kit buffers |
| lock band | the VCO's own band search at vhold (`lock_point()`) |
| frequency and load on vctrl | one transient of the loaded tank (divider and CML buffer on it): the lock band on plateaus of 0.35 to 1.35 V in 0.2 V steps, whose charge gives the load at the step middles 0.45 to 1.25 V, then the band and each neighbour at vhold |

The plant holds the lock band's curve and its neighbours' frequencies at vhold, which is all that the reach of the band search needs: the lock voltage can lie where the band's curve is half a band step plus one 256-cycle count from its vhold frequency. Peaking is the larger of |G/(1 + G)| at the two ends of that range, at 100 MHz with N = 24 and at 90 MHz with N = 26.667. The bench also prints the crossover, the phase margin, the VCO gain and the load at the worse end, and at the nominal lock voltage for the rows loop_crossover and loop_margin. A band switch before a control step stopped ngspice with a time step too small, so the band switches come after the staircase.

## Caveats

Cv comes from the charge that a 0.1 V and a 0.2 V step of vctrl draw from the oscillating tank, averaged over both steps, so it is a large-signal value at the lock band only. The charge ratio is measured with a fixed 2.6 pF on vctrl and at 500 ps of phase error, near the single-bit modulator's quantization phase, and it was not measured at other loads or offsets. Its late copy runs above its nominal voltage while the up pulse lifts node `in`, so the point at 1.25 V reads the up source with less headroom than its name says. One ratio scales both the up and the down current, so the model sees the pump's dc mismatch and not a difference between the two sides' charge, which was not measured. Peaking, crossover and margin are the model's linear continuous-time figures.
