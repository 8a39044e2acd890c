# Loop filter

The loop filter is a third-order passive network of res_high_po resistors and cap_mim_m3_1 capacitors. The charge pump drives node `in`, where C1 in series with R1 and C2 go to ground. R3 joins `in` to `vctrl`, and C3 goes from `vctrl` to ground. The varactors of the VCO hang on `vctrl` as well, so their capacitance Cv adds to C3.

## Values

| element | value at typical | made of |
|---|---|---|
| R1 | 9.61 kOhm | 3 units of res_high_po_0p35, l = 2.25 um |
| C1 | 90.9 pF | 50 units of cap_mim_m3_1, 30 um x 30 um |
| C2 | 0.49 pF | cap_mim_m3_1, 15.5 um x 15.5 um |
| R3 | 2.0 kOhm | res_high_po_0p35, l = 1.03 um |
| C3 | 0.49 pF | cap_mim_m3_1, 15.5 um x 15.5 um |
| Cv | 2.33 pF | VCO varactors at vctrl = 0.85 V (1.74 pF at 1.25 V, 2.92 pF at 0.45 V) |

The charge pump holds 2/15 of vdd across a replica of R1 built from the same three units, and mirrors that current by 4 into its up and down sources. The product Icp R1 is therefore (8/15) vdd, 0.96 V at 1.8 V, and it moves only with the supply, the resistor match and the pump's mirror accuracy. Icp alone follows the sheet resistance (81.5 uA at the slow corner, 120.3 uA at the fast corner).

## Equations

With the charge pump gain Icp/2pi, the VCO gain Kvco in Hz/V and the divider ratio N = 24, the open-loop gain is

    G(s) = Icp Kvco Z(s) H3(s) exp(-s T/2) / (N s)

    1/Z(s) = s C2 + 1/(R1 + 1/(s C1)) + 1/(R3 + 1/(s C3'))
    H3(s)  = 1/(1 + s R3 C3'),   C3' = C3 + Cv

where Z is the impedance at `in`, H3 the transfer from `in` to `vctrl`, and exp(-sT/2) the sampling delay of the PFD at T = 10 ns. Near crossover Z is close to R1, so

    fc = Icp R1 Kvco / (2 pi N)

The zero 1/(2 pi R1 C1) lies at 182 kHz. The second pole, from R1 with C1 in series with C2 + C3', lies at 5.2 MHz, and the pole of R3 with C3' at 28 MHz. Because Cv is several times C3, the second pole is set mostly by the varactors, and C2 is kept small so that the first two poles stay about a decade either side of fc.

## Crossover and margin

The figures below come from G(s) with the values above and the pump bench's Icp, R1 and Kvco at each corner (the VCO gain at the lock band from its own short run). The capacitors follow the corner (+11.5 % slow, -11 % fast) and R3 follows R1. Closed-loop peaking is the maximum of |G/(1 + G)|.

| corner | Icp R1 | Kvco | Cv | fc | phase margin | peaking |
|---|---|---|---|---|---|---|
| tt | 0.952 V | 160.9 MHz/V | 1.74 pF | 0.99 MHz | 67.3 deg | 1.16 dB |
| tt | 0.952 V | 160.9 MHz/V | 2.33 pF | 0.97 MHz | 65.2 deg | 1.20 dB |
| tt | 0.952 V | 160.9 MHz/V | 2.92 pF | 0.96 MHz | 63.1 deg | 1.26 dB |
| slow | 0.903 V | 175.4 MHz/V | 2.33 pF | 0.99 MHz | 65.0 deg | 0.97 dB |
| slow | 0.903 V | 175.4 MHz/V | 2.92 pF | 0.98 MHz | 62.7 deg | 1.01 dB |
| fast | 1.000 V | 148.0 MHz/V | 2.33 pF | 0.96 MHz | 64.0 deg | 1.51 dB |
| fast | 1.000 V | 148.0 MHz/V | 2.92 pF | 0.95 MHz | 62.2 deg | 1.57 dB |

At typical, a VCO gain 1.22 times higher or lower (131.5 to 197.3 MHz/V) moves fc between 0.80 and 1.20 MHz and keeps the margin between 61.8 and 67.3 degrees over the whole range of Cv.

## Measured loop

The loop bench fits the oscillator on the loaded, oscillating tank at each corner (doc/loop-run.md), which gives the local gain at the lock voltage and the large-signal capacitance on vctrl. The pump bench gives Icp R1 and R1. The table puts the figures of CI run D (doc/loop-run.md) through G(s) above, with the capacitors at the corner's MIM value and R3 scaled with R1. The values are linear, continuous-time figures, not the model's peaking rows.

| corner | Icp R1 | R1 | Kvco at lock | Cv | fc | phase margin | peaking |
|---|---|---|---|---|---|---|---|
| tt | 0.952 V | 9.61 kOhm | 162.0 MHz/V | 2.52 pF | 0.98 MHz | 64.5 deg | 1.22 dB |
| slow | 0.903 V | 11.08 kOhm | 176.4 MHz/V | 2.28 pF | 1.00 MHz | 65.2 deg | 0.96 dB |
| fast | 1.000 V | 8.31 kOhm | 143.8 MHz/V | 2.76 pF | 0.92 MHz | 62.7 deg | 1.58 dB |

The measured gains and loads are those the filter was sized for, so the filter keeps its values. The slow, under-damped lock of the first transistor loop came from the VCO's start-up drift, not from the loop gain (doc/failures/loop-preset-offset.md).

## Loop-gain bench

The peaking rows are judged by the loop-gain bench (`python3 -m lysynth loopgain`), which measures at its corner every block that sets the loop's linear gain and runs the model's G(s) on them. It takes a few CPU minutes a corner, so the fault on C1 reruns it rather than the blocks bench. The bench starts from the band that the VCO bench's search chose and measures that band's staircase with its neighbours at vhold. The search reads each band 2.5 ns after a kick, up to 8 MHz from the settled plateaus at the fast corner, so where the staircase puts a neighbouring band nearer 2400 MHz the bench measures that band's staircase and takes it, and prints the search's band as search_band. A staircase that puts a band further away nearer, or two staircases that each put the other band nearer, stop the bench. At the fast corner in CI run AD the search chose band 19 at 2401.7 MHz while the staircase read 2409.4 MHz for it and 2396.0 MHz for band 20, and the bench stopped on that check before this rule.

| measurement | how |
|---|---|
| pump up, down and leakage currents against the output voltage, and vhold | operating point and dc sweeps from 0.35 to 1.35 V with the output held by a source |
| R1, C1, C2, R3 and C3 | two AC tests of the filter at 1 MHz and 100 MHz |
| reset pulse and switch skew | PFD driving the pump at aligned 100 MHz inputs through kit buffers |
| lock band | the VCO's own band search at vhold (`lock_point()`) |
| frequency and load on vctrl | one transient of the loaded tank (divider and CML buffer on it): the lock band on plateaus of 0.35 to 1.35 V in 0.2 V steps, whose charge gives the load at the step middles 0.45 to 1.25 V, then the band and each neighbour at vhold |

The plant holds the lock band's curve and its neighbours' frequencies at vhold, which is all that the reach of the band search needs: the lock voltage can lie where the band's curve is half a band step plus one 256-cycle count from its vhold frequency. Peaking is the larger of |G/(1 + G)| at the two ends of that range, at 100 MHz with N = 24 and at 90 MHz with N = 26.667. The bench also prints the crossover, the phase margin, the VCO gain and the load at the worse end. A band switch before a control step stopped ngspice with a time step too small, so the band switches come after the staircase.

## Caveats

Cv in the sizing table is a small-signal value from an AC analysis of the VCO schematic at typical. The measured table takes it from the charge that a 0.1 V and a 0.2 V step of vctrl draw from the oscillating tank, averaged over both steps, so it is a large-signal value at the lock band only. Peaking here is the linear continuous-time figure and does not replace the specification's peaking rows, which the model judges at the worst lock point.
