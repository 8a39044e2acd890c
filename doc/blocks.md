# Blocks and ports

Every analog block is a hand-written SPICE subcircuit in cells/, one block a file, with the reason for each device size beside it. Every block has vdd and vss as its last two ports. The divider is a parent (cells/mmd.spice) that holds its four 2/3 cells and its CML-to-CMOS shifter. It is drawn (doc/layout.md), and every bench that holds it takes its extracted netlist from signoff; its schematic files are included by path only where signoff gives no netlist for it.

| block | subcircuit | ports besides vdd and vss |
|---|---|---|
| beta-multiplier bias | bias | pd, nbias, pbias, vhold |
| CML bias, V/R | cmlbias | pd, pbias, cbias |
| tristate PFD | pfd | ref, div, enable, up, upb, dn, dnb |
| charge pump | chargepump | up, upb, dn, dnb, enable, hold, vhold, nbias, pbias, out |
| loop filter | loopfilter | in, vctrl |
| LC VCO core | vco | vctrl, b0 to b4, nbias, quiet, outp, outn |
| coil | coil | a, b, ct |
| CML 2/3 cell, first | cml23 | clkp, clkn, modinp, modinn, p, outp, outn, modoutp, modoutn, cbias |
| CML 2/3 cell, second (in cml23.spice) | cml23second | as cml23 |
| DCVSL 2/3 cell | dcvsl23 | clk, clkb, modin, p, out, outb, modoutp, modoutn |
| divider | mmd | inp, inn, p0 to p3, div, cbias |
| CML-to-CMOS shifter (in mmd.spice) | cml2cmos | inp, inn, clk, clkb |
| CML buffer | cmlbuf | inp, inn, outp, outn, cbias |
| TSPC divide-by-two | tspc2 | inp, inn, out |
| output buffer | outbuf | in, enable, clk_out |

## Changes from the plan's port table

The plan named a single bias output. The bias cell distributes two gate voltages instead: nbias is the gate of an nfet_01v8 diode of ten units (w = 2 um, l = 1 um each) at 100 uA, the same current density as the beta multiplier's own 10 uA unit diode, and pbias the gate of a pfet_01v8 diode (w = 4 um, l = 1 um) at 10 uA. The nbias diode is fed by its own tenfold copy of pbias, so that the kick-back of the mirror gates at start-up settles in nanoseconds and never enters the beta multiplier (doc/failures/vco-slow-settling.md). Each block mirrors them with the same device and a multiplier, so a block's current is read off its netlist. The pump and the VCO tail therefore carry nbias (and the pump pbias) as a port. The CML cells, the divider and the CML buffer carry cbias from the CML bias instead (below).

The band code is five scalar ports (b0 is the smallest capacitor) and the divider word four (p0 sets the first cell), because SPICE has no buses. N = 16 + 8 p3 + 4 p2 + 2 p1 + p0.

The coil is its own subcircuit, placed across outp and outn beside the VCO core, so that it stays outside any drawn cell. Its centre tap ct is unused by the complementary core.

The PFD has an enable input, driven by the same signal as the pump's enable. While it is low both flops are held cleared, so the first edge after enable is paired with the next edge of the other input, whatever edges arrived while the loop was held.

The TSPC divide-by-two takes both outputs of the CML buffer (inp, inn), because its CML-to-CMOS stage loads the two sides equally.

## VCO core

The core is a complementary cross-coupled pair (pfet_01v8_lvt 80/0.35, nfet_01v8_lvt 56/0.15) on a 3 mA tail, tuned by a five-bit bank of switched MIM capacitors and by four pairs of accumulation varactors whose gates are coupled to the tank and biased from a resistor ladder (tap1 to tap4). Every 1.8 V device that the tank reaches must stay within 1.95 V across each pair of terminals, which sets the bias of the bank, the varactors and the tail.

### Tail bias and filter

The tail xmt (900 units of w = 2 um, l = 1 um) runs at 3.3 uA a unit, a third of the nbias diode's density, so that its saturation voltage is 0.16 V at the slow corner. Its own diode xmd (75 units) runs at the same density on 250 uA. That current is a pmos mirror copy (xpb to xpm, 1 to 6.25) of a 40 uA nmos mirror of nbias (xmb), so the tail carries 300 times the nbias unit current and follows the beta multiplier.

The tail gate is fed from the diode through xrt (res_xhigh_po_0p35, l = 20 um, about 150 kohm). Its own gate capacitance (about 10 pF) and the MIM xcg (14 units of 30 um by 30 um, 25.5 pF) put the filter pole near 30 kHz at typical. From the loop's zero (130 kHz at typical) to its crossover the tail's noise reaches the output almost flat, and the filter removes the bias chain's noise and xrt's own thermal noise there (doc/failures/jitter-lock-range-tail-filter.md). While quiet is low (the pump's enable is low through power-up and the band search), xby (nfet_01v8, 4/0.15) shorts xrt, and the tail current comes within 1 % of its final value 240 to 321 ns after pd falls (vco bench power-up run, CI run AO, fast to slow). The benches that start a tank from a kick hold quiet low, as the band search does, because a tank started with the filter engaged keeps a step on the tail gate for microseconds and runs low (doc/failures/vco-tail-filter-start.md). The loop's transistor run raises quiet with the pfd's enable, and the noise estimate's .noise runs hold it high.

### Bank and varactor bias

The inverter of each bank bit drives both switch nodes through 40 kohm. Its pull-up takes its supply from tap2 (0.54 vdd) instead of vdd, so an off switch's nodes rest near 1 V and swing about that level by most of the tank swing. An on switch's nodes are held at 0 V as before.

The varactors' source and drain sit on base, a ladder node below tap1 at 0.23 vdd (0.42 V at typical) with 0.8 pF to vss. The top varactor's gate reaches tap4 plus the coupled swing (2.2 V at the fast corner), and base takes its own level off every gate-to-source voltage. The capacitance is unchanged, because the gate and the well (vctrl) set it. base lies at or below the bottom of the window, so the p+ to well junctions are reverse biased from 0.45 V up. Below the window they conduct, with 21 nA at 0.35 V and 28 uA at 0 V at the slow corner. Inside the window vctrl carries about -12 nA at the slow corner, as before the change.

### Stress and headroom

The figures below come from a deck of the VCO bench's tank (the VCO with its coil, the extracted divider at N = 24 and the CML buffer, started by the same kick). Each run lasts 40 ns at an 8 ps step, and the largest voltage across every terminal pair of every MOSFET is taken over the last 3 ns. The tail's margin is the mean of vds less vdsat of xmt over the same 3 ns. The points are codes 0 and 31 and the lock band (12 at typical, 7 at slow, 19 at fast), each at 0.45 and 1.25 V. They are from commit 542acca on the schematic with the extracted divider.

| corner | VCO, worst device | varactor | CML buffer | divider input cell | xmt vds less vdsat |
|---|---|---|---|---|---|
| tt | 1.833 V (xs2 on, drain to gate) | 1.730 V | 1.825 V | 1.807 V | 274 to 295 mV |
| slow | 1.757 V (xs2 on, gate to source) | 1.659 V | 1.734 V | 1.703 V | 72 to 94 mV |
| fast | 1.916 V (xs1 on, drain to gate) | 1.791 V | 1.914 V | 1.887 V | 457 to 488 mV |

The worst devices sit across the supply. An on switch has its gate at vdd while its nodes dip 26 to 47 mV below vss, and the buffer's outputs rise about 24 mV above vdd. The lowest node of an off switch is 0.36 V (slow). Outside the VCO, the divider's third cell (a DCVSL 2/3 cell) takes internal nodes down to 0.55 V below vss, which puts up to 2.44 V across its devices at the fast corner, and the CMOS-to-CML shifter's output mod3p rises 0.14 V above vdd.

With quiet low from power-up (typical, band 12 at 0.85 V, supply ramped in 5 ns), the tail gate reaches 90 % of its final value at 70 ns, 27 ns after nbias crosses half its value (60 ns from power-up before the filter was added). At the slow and fast corners it follows nbias by 41 and 18 ns. When quiet rises, the tail gate moves by -0.17 mV, and 70 to 100 ns later the tank runs 0.10 MHz below a run that stays bypassed, against a band step of 13.2 MHz. These two runs are transients of one scratch deck, not part of any bench, at commit 542acca.

| row, VCO bench | tt | slow | fast |
|---|---|---|---|
| bank_low (GHz) | 2.138 | 2.056 | 2.230 |
| bank_high (GHz) | 2.651 | 2.579 | 2.730 |
| band_overlap (MHz) | 86.9 | 83.1 | 85.9 |
| band_drift (MHz) | 38.6 | 37.0 | 31.6 |
| lock band, gain (MHz/V) | 12, 160.0 | 7, 174.8 | 19, 145.9 |
| VCO supply current (mA) | 3.64 | 3.67 | 3.72 |

The rows come from `signoff sim signoff/lysynth.toml vco --corner CORNER` at commit 542acca, schematic with the extracted divider. The loop-gain bench at typical on the same commit gave 1.30 dB of integer and 1.40 dB of fractional peaking.

## PFD

The PFD is a tristate phase detector of two dynamic flip-flops, one clocked by ref and one by div. A NAND of their first output stages (up1 and dn1), followed by an inverter, clears both flops once both are set. With aligned inputs the up and down pulses last 170 to 190 ps at typical.

Every steering-switch gate of the charge pump is two stages from its flip-flop and is driven by an inverter, so that the up and down currents start and stop together and each switch pair hands its current over between its output and dump switches at the same instant. An always-on transmission gate takes the place of an inverter where the polarity needs an even number of stages. Both flip-flops drive the same first stages, so that their dynamic nodes carry equal loads.

| pump switch | gate | path from the flip-flop |
|---|---|---|
| up output (PMOS) | upb | inverter, inverter |
| up dump (PMOS) | up | transmission gate, inverter |
| down output (NMOS) | dn | transmission gate, inverter |
| down dump (NMOS) | dnb | inverter, inverter |

The pump bench drives ref and div with aligned edges and prints the skew of the output-switch gates at mid-supply, upb against dn (up minus down), at the edge that turns them on (gate_skew_ps) and at the edge that turns them off (gate_skew_off_ps). The net charge per cycle is given as static_phase_offset_ps, the charge over the mean pump current, positive when up charge is left. The figures below are from `signoff sim signoff/lysynth.toml pump` on the schematic at each corner.

| figure | tt | slow | fast |
|---|---|---|---|
| gate_skew_ps | 0.1 | -2.6 | -3.2 |
| gate_skew_off_ps | 7.8 | 5.9 | 10.0 |
| static_phase_offset_ps | -4.6 | -4.3 | 1.2 |
| up_pulse_ps (gate of the up dump switch) | 171.9 | 210.9 | 137.1 |
| down_pulse_ps (gate of the down output switch) | 187.1 | 237.1 | 144.2 |
| ref_spur_dbc | -95.6 | -97.3 | -108.6 |

Zero skew at mid-supply at both edges does not give zero net charge. The low-threshold PMOS switch conducts below about 0.63 V and the NMOS switch above about 1.2 V, so the edge rates at the gates count as well as their mid-supply crossings. Sizes that bring both skews within 1 ps at typical left 1.25 fC of net down charge, and the sizes used keep the net charge within 0.5 fC at the three corners.

## CML bias

The CML cells of the divider and the CML buffer take their tail currents from cmlbias, a V/R reference, because a swing is a tail current times a load resistor and the beta multiplier's current goes as 1/(mu R^2), which made every CML swing go as 1/R over the corners. A converter of the pump's kind (a pmos pair on a 10 uA tail from pbias, an nmos mirror load and an lvt pass device) holds 0.2 vdd, from a resistor ladder, across three bars of the CML load resistor (res_high_po_0p35, 1 um) in series. A pmos mirror doubles the replica current into cbias, the gate of an nfet_01v8 diode of ten units (w = 2 um, l = 1 um) at the density of the nbias diode, so the tails keep their unit ratios. A swing is then a fixed fraction of vdd whatever the resistor's corner. A V/R current is lowest at the slow corner, where the divider binds at 2.7 GHz, so the ladder is sized there, to the 10.7 uA a unit that the beta multiplier gave the divider at slow. A 0.2 pF capacitor keeps the converter's own pole dominant, and 0.8 pF on cbias takes the tails' kicks. In power-down pbias stops the converter's tail, and two switches pull the pass gate and cbias low.

| figure | tt | slow | fast |
|---|---|---|---|
| cbias unit current (uA) | 12.99 | 10.71 | 15.78 |
| nbias unit current, same runs (uA) | 10.72 | 11.19 | 10.50 |
| pass device drain less source (V) | 0.24 | 0.31 | 0.22 |
| 95 % of the final current after pd falls (ns) | | 130 | 58 |

The figures come from operating points and a power-up transient of the bias cell and cmlbias alone (schematic, commit e835dea), run as scratch decks outside the benches. The divider bench prints each CML pair's swing and the margin of the least swing over the input that switches a pair of the first cell fully (`divider_swing_margin`, at least 50 mV); at tt the extracted divider's swings were 456 mV (out1), 565 mV (mod1), 555 mV (out2) and 628 mV (mod2), against 290 mV to switch, a margin of 166 mV (`signoff sim signoff/mmd.toml divider --corner tt` at commit 86718c1, extracted divider before its resizing). The output pair of the first cell swings least because its 70 fF of drawn wiring does not settle within a half period at 2.7 GHz.

## Divider timing

A division cycle starts at a rising edge of div, and the word on p0 to p3 sets the length of that cycle. The word may change from 0.10 ns to 1.86 ns after that edge and must then hold until the next rising edge. That window is measured on the extracted divider by `make divider-window`, which runs the divider bench with every word change at one lag after div, from 0 to 3.5 ns in 0.25 ns steps at each locked corner, and takes the measured lags of the runs that count every ratio. At commit fdd9e4f every lag up to 1.75 ns counted at every corner, 2.25 ns at slow and 2.5 ns at tt, while every longer lag stopped the bench, which gave 0.07 to 2.64, 0.10 to 2.46 and 0.07 to 1.86 ns at tt, slow and fast (28.5 minutes of wall time and 207 CPU minutes on eight processes). The fast corner now sets the late end, where it gave 0.04 to 2.61 ns at commit 21c694d, before the shifter in the modulus hand-back was removed. Which cell takes a word later than 2 ns wrongly at fast was not traced. The common window is written to flow/word_window.toml, and the flow's constraints on p must match it (tests/test_window.py). No lag below 0 was run, so the early end may lie before div. The divider bench itself changes its words 0.55 and 1.4 ns after the edges that it predicts. The divider-word logic is clocked by the same edge and reaches the pins about 0.9 ns after it through the co-simulation bridges and the kit's buf_2 drivers.

Both CML cells mirror cbias with 50 units a tail and load each side with two 2 kohm bars in parallel, so their swing is about 0.36 vdd at every corner. In the first cell (cml23) the loads of each latch hang from a node that a 5.73 um bar of the same material ties to vdd. Its drop of about 85 mV tracks the tail current, and it keeps the nodes that the clock couples above vdd under the kit's 1.95 V at the fast corner (doc/failures/divider-cml-overshoot-fast.md). The second cell (cml23second) has its loads on vdd, because the drop there made the chain miscount at the slow corner (doc/failures/divider-second-cell-drop-slow.md).

### Modulus hand-back

Each 2/3 cell's mod latch is transparent while its clock is low and takes its modulus input anded with the cell's own output at the rising clock edge, so the modulus only counts at rising edges where that output is high. The modulus of cells 2, 3 and 4 comes back one cell, launched by a falling edge of the next cell's clock, and must settle before the capture edge one output period later. The longest of these paths runs from a rising edge of clk2 through out2, the CML-to-CMOS shifter, cell 3's mod latch and its output inverters to cell 2's mod pair. Cell 3 drives that pair with no shifter between: mod3n is an inverter on the latch node mo, whose pull-down clears the latch a gate delay after the clock, and mod3p an inverter on mod3n. The set waits on mo's rise through its PMOS load, so that load is 3 um and the clear pair that overpowers it 6 um. At the slow corner a clear reaches cell 2 0.81 to 0.87 ns and a set 1.04 to 1.10 ns after the edge that launched it, at least 0.38 ns before the next capture edge (run K of doc/layout.md).

The divider bench prints `mod_margin_ps`, the least time between an edge of a cell's modulus input (mod2, mod3 and mod4) and a capture edge of that cell, over the division cycles of its ratio sweep, with the figure of each cell beside it. The row divider_mod_margin holds it to at least 100 ps. Each capture edge is a rising clock edge at which the cell's output, read at the falling clock edge before it, is high. tests/test_hand_back.py tests the measurement on square waves with known edges.

The second cell's master takes its swallow with five times the weight of out, because the swallow latch lets the swallow go on the same rising edge of clk2 at which the master closes, and after a clk2 period that the first cell stretched the master must hold it through that edge (doc/failures/divider-mod-handback-slow.md).

### Word-dependent delay

The extracted divider's delay to div moves with the words of the last cycles. Its coupled shifters (the coupling capacitors between the two CML cells and the CML-to-CMOS shifter) centre on the duty of the CML cells' outputs, and every swallow of those two cells, set by p0 and p1, changes that duty. The divider bench and the blocks bench measure this movement the same way (`divider.word_delay_run`), and the blocks bench writes the fit to its plant file as divider_word_delay, which the loop model applies to every div edge (doc/model.md, Divider word delay).

The deck is the divider bench's own, with the clean differential sine through 300 Ohm, the kit's buffers on the word pins, the bias cell and the PFD as load, at 2.4 GHz and 0.4 V. A start run finds the first div edge after 60 ns with word 31 held, and each word then changes 1 ns after the div edge that the words predict. The fitted words (seed 1) are 40 cycles in blocks of four, drawn in turn from 26 and 28, from 23 and 25 and from every ratio of 16 to 31. In the divider bench the modulator's own ratios follow in the same run, 10 in fractional and 10 in spread mode after its first 8 cycles, as the check. The blocks bench runs the fitted words alone, which gives the same fit to the last digit.

The delay of each div edge is taken after the input edge that ends its cycle. That edge is found by counting rising input edges by the words from the first div edge, whose own input edge comes from the walk back through the divider's stages. A delay that lies half an input period or more from its own walk-back delay (a miscount), a word at the pins other than the one asked for 2 ns after its div edge, or a word change outside 0.5 to 2 ns after div stops the bench.

The fit is

    d[n] = a + sum over k < K of decay^k (g0 (p0[n - k] - m0) + g1 (p1[n - k] - m1)) + s decay^n

where p0[n] and p1[n] are the pins of the word of cycle n, m0 and m1 their means over the fitted cycles, and the words before the run are 31. The term in s is the start from the operating point, where the coupling capacitors hold no duty. a, g0, g1 and s come from least squares at each decay from 0 to 0.95 in steps of 0.01, and the decay with the least rms residual is kept. The history K is the first at which decay^K falls to 5 %. The first 4 cycles serve as history alone. The check error is the delay measured on the modulator's cycles less the fit's value for them. A straight fit on the values of the last four words, which left most of the spread, is printed beside it (doc/failures/divider-word-delay-straight-fit.md). The fit is left out of the divider bench's mismatch samples.

| figure (extracted layout, 2.4 GHz) | tt | slow | fast |
|---|---|---|---|
| decay a cycle, history K (cycles) | 0.80, 14 | 0.78, 13 | 0.72, 10 |
| gain of p0 and p1 in its own cycle (ps) | -5.27, -4.35 | -6.69, -4.36 | -4.76, -4.08 |
| p0 and p1 held high over the whole history (ps) | -25.2, -20.8 | -29.2, -19.1 | -16.4, -14.0 |
| mean delay over the fitted cycles (ps) | 1149.7 | 1432.8 | 910.4 |
| spread over the fitted cycles (ps rms) | 9.93 | 6.56 | 5.92 |
| start from the operating point, s (ps) | 95.2 | 17.3 | -46.6 |
| fit residual (ps rms) | 1.52 | 1.94 | 1.34 |
| straight fit on the last four words' values (ps rms) | 9.45 | 5.04 | 4.49 |
| check on the modulator's words, rms and worst (ps) | 2.67, 5.05 | 2.50, 4.68 | 0.97, 2.05 |
| CPU of the fit's runs, divider bench (s) | 208 | 210 | 206 |

The figures come from the divider testbench of `signoff run signoff/mmd.toml -j 3` at commit 21c694d, on the extracted divider with the CML cells drawn compactly, the DCVSL keepers and the coupled CML-to-CMOS shifter. On the drawing before (commit 5bf3450, `signoff sim signoff/lysynth.toml divider`) the spread was 7.65, 15.16 and 6.79 ps rms and the fit's residual 2.26, 3.87 and 1.64 ps rms at tt, slow and fast. The blocks bench runs the fitted words alone, whose fit matched the divider bench's to every printed digit at tt on the drawing before.

A DC-coupled CML-to-CMOS shifter, which does not follow the duty, cut the gain of p1 at slow from -2.40 to -0.53 ps on the schematic, but it could not switch at ss and -40 C (doc/failures/divider-dc-shifter-cold.md), so the coupled shifter stays and its delay is fitted.

In both modes the modulator toggles p1 alone (26 and 28, 23 and 25), and p0 stays low in fractional and high in spread mode. So within a mode the div edge follows p1 of the recent cycles, by a few picoseconds at tt.

### Device stress

Each latch of the DCVSL cells (dcvsl23) holds its low side with a pair of cross-coupled 0.42 um NMOS keepers, and each clock foot's drain with a 0.42 um by 0.5 um NMOS to vss that the opposite clock turns on. Without them the low output, the series nodes and the foot drains float while their tree is off, and the edges of the tree's gates and of the clock drive them down until the drain junctions clamp at about -0.5 V (doc/failures/divider-dcvsl-stress.md). The cells' output inverters have 4 um PMOS, to hold out3b at vdd while its complement rises beside it. mod3p, which cell 3 now drives with its own 4 um inverter, peaks at 2.053 V at fast (run K of doc/layout.md), against 1.948 V behind the 8/4 um shifter that it replaced (signoff/pending, mmd:spec:divider_device_stress).

The divider testbench prints `divider_device_stress_v`, the largest voltage across any terminal pair of any MOSFET of the divider over the main run's division cycles, with the device and its two nets. It is a printed figure, not a sign-off row. The kit rates its 1.8 V devices to 1.95 V.

| figure (extracted layout, 2.7 GHz) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| divider_device_stress_v (V) | 2.310 | 2.054 | 2.133 | 1.921 | 2.465 | 2.160 |
| output_delay_ps | 1113.4 | 1174.2 | 1361.5 | 1445.8 | 890.8 | 930.5 |
| divider_ma | 5.72 | 5.92 | 4.84 | 4.98 | 6.78 | 7.08 |

Before the change every corner's worst pair was q4p of x3 against vdd. After it the worst is the series node of x3's mod latch (m3, against q3n through xn3a) at tt and fast, and that of its swallow latch (m4, against q4n through xn4a) at slow. Those nodes still fall to -0.33 V at fast, so the rating is met at slow alone. The figures before come from `signoff sim signoff/mmd.toml divider --corner C` at commit ded4e2b, stopped after the main run's figures, and those after from `signoff run signoff/mmd.toml -j 2` at commit 3ea7d1d. Every ratio counted at every corner in both.

## VCO, pump and output benches

Each of these benches runs one ngspice process at a time. Where a bench runs many points of one circuit, the deck is read once and ngspice is driven in pipe mode, with the band bits, vctrl and the enable pattern as sources altered between runs. A point then costs its operating point and its transient, without the 2 s that reading and expanding the deck with the extracted divider takes.

### VCO bench

The tank is the VCO with its coil, the whole extracted divider at N = 24 and the CML buffer, started by a 2 pC kick. Its frequency is the mean over exactly 8 periods after 2.5 ns. Every band is run at 0.45, 0.85 and 1.25 V, from code 31 down to code 0 at each voltage and from the lowest voltage up. Frequency falls as the code rises and rises with vctrl, so the point run last bounds the next one from below, and each run ends once 9.5 periods of that bound have passed after 2.5 ns (at most 7.25 ns, which holds them at 2 GHz). A tank slower than its bound is run again to 7.25 ns. The swing and the supply current are taken from 2.5 ns to the end of the run. The lock band and its two neighbours are run at 0.95 V as well, and their gain at vhold is the slope of the cubic through the four voltages of the band; the blocks bench measures every band on a five-point grid for the tuning curves, so the VCO bench's other 29 bands skip that run (29 of 128 runs a corner). band_drift reruns the lock band at both window ends at the other temperature extremes, one session for each temperature. The capacitance on vctrl comes from an AC run at the operating point of each band, on one VCO without the divider.

At -40 C Newton's method fails on the VCO's operating point whenever a bank switch is on, so every deck that holds the VCO starts the bank's switch nodes from 0 V with a .nodeset (failure note "VCO: the operating point needed gmin stepping at the fast corner").

### Band search

`lock_point()` gives the band nearest 2400 MHz at vhold, the control voltage at which it reaches 2400 MHz, and the gain there, from one session of the VCO bench's tank. The search looks for the highest code still at or above 2400 MHz at vhold. It starts at code 16 and puts each next run where the band step seen so far places the target (15 MHz a code before two codes are known), among the codes not yet decided. It ended after three runs at typical and slow and four at fast, and the nearer of that code and the next one is the lock band. The gain and the control voltage come from a secant over 0.2 V, centred where a gain of 160 MHz/V puts the target. When that pair misses the target, the window ends are run, and a band that misses it inside the window fails the bench. Otherwise the pair is centred again on the interpolation through the window ends and vhold.

### Stress, tail margin, pushing and first count

The VCO bench also checks the voltages on the devices that the tank reaches, the headroom of the tail transistor, the pushing at the lock point and the error of the band search's first count.

The devices are read from the sign-off netlist, the extracted divider included. They are every 1.8 V MOSFET (nfet_01v8, pfet_01v8 and their lvt forms) of the VCO and the CML buffer, and in the divider every MOSFET with a terminal on the tank nets or on a net that a kit capacitor couples from them, together with the devices joined to those through drains and sources up to vdd and vss. In the extracted divider these are the 32 devices of the four latches of the first 2/3 cell. A line that cannot be read, an instance of a cell that no netlist holds, a net without a saved vector or an empty device list stops the bench.

| figure | measurement |
|---|---|
| device_stress_v | largest voltage across any pair of terminals (g-s, g-d, d-s, s-b, d-b, g-b) of any of those devices over the last 4 whole cycles of a 32 ns run from the kick, worst of six points (codes 0 and 31 and the lock band, each at vctrl 0.45 and 1.25 V); the log names the device, the pair and the point |
| device_stress_v_codeNN_at_V | the same at one point |
| tail_margin_mv | vds less vdsat of the tail transistor as ngspice gives them, averaged over the same cycles, least of the six points |
| tail_margin_mv_codeNN_at_V | the same at one point |
| supply_pushing_mhz_per_v | frequency change for a supply step of 2 % of vdd on vmeter0, with the tail step on |
| tail_pushing_mhz_per_pct | frequency change for each percent of tail current |
| pushing_mhz, pushing_tail_ma | frequency and mean tail current before the steps |
| first_count_error_fraction | error of the first count as a share of the lock band's step (lock_band_step_mhz) |
| first_count_error_mhz, first_count_tail_error_pct | that error, and the tail current's error that gives it |

The tail transistor is the MOSFET between the VCO cell's tail net and vss. The six stress points share one session. From 32 to 40 ns the worst stress at typical moved by 2 mV and the tail margin rose by about 2 mV, so the shorter run reads the margin slightly low.

Pushing is read in one run at the lock band and at the control voltage where the cubic through its four bank points meets 2400 MHz. After 100 ns the frequency is read over 100 ns of whole cycles. A bench current source then adds 2 % of the operating point's tail current to the tail node (xvco0.tail), and after 50 ns the frequency is read over 100 ns again. Then vmeter0 raises the VCO supply by 2 % of vdd with the tail step still on, and the frequency is read a third time in the same way. The current source does reach the hierarchical node, because 1 mA into it at the operating point moved the tail from 0.250 to 0.172 V and the VCO supply current up by 0.79 mA. The tail step is taken as the change of the pair current, which is the tail transistor's drain current plus the source's, because the transistor's own current falls as its drain moves. At typical the 2 % added gave a step of 1.80 %. After either step the frequency settles with a time constant of about 23 ns, so a window holds about 3 % of the step unsettled. Other benches call `pushing(band, vctrl)`, which returns both figures in Hz with the mean tail current and the frequency before the steps.

The band search counts div edges from 2 us to 4.56 us after pd falls, with vctrl at vhold and the pump disabled, so quiet is low. The error of that count is taken as the tail current's error over the window times the measured tail pushing. The tail current comes from a power-up run of the bias cell and the lock band's VCO with its coil and the CML buffer, with quiet low, vctrl held at 0.85 V and no kick, so the tank stays still and the run can take steps of up to 10 ns. A differential swing of 10 mV in that run stops the bench. The current is the tail transistor's drain current, which is the VCO supply current through vmeter0 less the 0.3 mA of the varactor ladder, and its settled value is the operating point with pd low. The divider is left out of this run, because with its clock still it runs free and held the run to steps of about 0.1 ns (300 CPU seconds at typical). With the divider and without it, the mean over the window was within 1e-6 of the settled value at typical. The run leaves out the settling of vhold through the loop filter and the tank's own start-up, and no oscillating run from power-up was made.

| figure | tt | slow | fast |
|---|---|---|---|
| lock band | 13 | 8 | 20 |
| device_stress_v (V) | 2.333 | 2.180 | 2.446 |
| worst device, pair, point | xs4, d-b, code 0 at 1.25 V | xs1, d-b, code 0 at 1.25 V | xs4, g-d, code 0 at 1.25 V |
| tail_margin_mv (mV) | 183.5 | -40.3 | 394.6 |
| point of least margin | code 31 at 0.45 V | code 31 at 0.45 V | code 0 at 1.25 V |
| pushing_vctrl_v (V) | 0.876 | 0.862 | 0.869 |
| pushing_mhz (MHz) | 2402.13 | 2396.44 | 2404.07 |
| pushing_tail_ma (mA) | 2.879 | 2.805 | 2.856 |
| supply_pushing_mhz_per_v (MHz/V) | -96.5 | -119.4 | -80.6 |
| tail_pushing_mhz_per_pct (MHz/%) | -0.344 | -0.233 | -0.423 |
| first_count_error_mhz (MHz) | -3.0e-5 | 4.4e-6 | 2.7e-5 |
| first_count_error_fraction | 2.2e-6 | 2.8e-7 | 2.3e-6 |

These come from `signoff sim signoff/lysynth.toml vco --corner C` at commit 142b666, on the schematic VCO, bias cell and CML buffer with the extracted divider. vco_device_stress is missed at every corner, at the off bank switches (every one of them within 20 mV of xs4 at fast) and, by less, at the varactors (xvp4 and xvn4 at 2.23 V, code 0 at 1.25 V, fast). At fast the first 2/3 cell's mod outputs (mod1p and mod1n) overshoot to 1.96 V, so the devices on them see 1.96 V to bulk as well. vco_tail_margin is missed at slow.

These runs added 167 CPU seconds to the bench at typical (151 before, 318 after, `/usr/bin/time` around `signoff sim signoff/lysynth.toml vco --corner tt`), of which the pushing run takes about two thirds. The bench took 271 CPU seconds at slow and 349 at fast.

### Pump bench

The lock run holds the PFD, the pump and the filter, loaded by the VCO of the lock band with its tail off, for 20 reference cycles with ref and div aligned. The pulse widths, the gate skews, the static phase offset and the ripple are read over its last 5 cycles. The mismatch samples run the whole bench, their own band search included, because the row judges the sample's own ripple with the gain of its own VCO. The bench also prints the pump's charge gain into the filter and its ratio to the dc current at 0.45, 0.85 and 1.25 V (charge_gain_ua_at_*, charge_ratio_at_*), the run that every plant takes its pump from (doc/loop-filter.md, section "Charge into the filter").

### Output bench

The output path (VCO, coil, divider, CML buffer, TSPC divide-by-two and output buffer into 200 fF) runs in one session at the lock point, at code 0 at the fast end of the window and at code 31 at the slow end. Each run checks the 64 output periods from 8 ns and ends when 65 periods have passed at the lowest frequency it can have: 98 % of 2400 MHz for the lock point and for code 0, and 2 GHz for code 31. A run that ends too soon counts its missing periods as errors. The lock run then goes on with 12 enable toggles at seeded spacings of 4.5 to 7.5 ns for enable_glitches and enable_misses. The currents and the VCO frequency are means from 8 ns to that end.

## Blocks bench

The blocks bench (`python3 -m lysynth blocks`) measures, at its corner, every parameter that the loop model takes, writes them to plant.json in its run folder and runs the model on that file. The plant file's keys are those of the loop model's reference manual (section "Plant file"). Every block is the transistor schematic from the sign-off netlist, with the corner's models, temperature and supply. The bench prints each measured parameter under its own name, and then the model's rows (jitter_ps, frac_spur_dbc, spread_ppm, peak_reduction_db, cold_start_us). The peaking rows come from the loop-gain bench. The jitter is printed with each source's share beside it (jitter_share_vco_ps and the like) and is an estimate from simulated sensitivities and device noise. A measurement that does not run, or a waveform that cannot be read, stops the bench with a non-zero exit.

| plant entry | deck | reading |
|---|---|---|
| pump up, down, leakage | bias cell and pump, each switch input driven by a kit buf_2 through 100 Ohm, out held by a source swept from 0.35 to 1.35 V in 50 mV steps (DC) | source current with the up switch on, the down switch on, and both off with the pump enabled |
| pump charge_vctrl, charge_ratio | two copies of the PFD, pump and filter a point, div 500 ps late and early at 100 MHz, at 0.45, 0.85 and 1.25 V | charge over 4 cycles after 2, late less early, over 4 ns, against the mean dc current there; up and down are the dc curves times the ratio, interpolated along the sweep, and dc_up and dc_down keep the dc curves |
| vhold, mismatch benched | the same deck with out at the bias cell's vhold | (up - down) / mean |
| mismatch samples, worst_sample | the same deck with the kit's mismatch on, seeds 1 to 10 | as benched; the worst is the sample of largest magnitude, with its sign |
| pulse reset, skew | PFD driving the pump into the filter with the VCO's varactors on vctrl, ref and div aligned at 100 MHz through kit buffers, 5 cycles | median on-time of each output switch's gate at vdd/2 (upb low, dn high), reset being their mean; skew is upb's falling crossing less dn's rising crossing |
| filter | two loop filters in one AC run at 1 MHz and 100 MHz, one driven at vctrl with in held, one driven at in with vctrl held | R3 from the held source, C3 from the driving source, R1 C1 from the zero node, C1 from the real current of the R1 C1 branch, C2 from the imaginary current left at 100 MHz |
| vco frequency | the VCO bench's tank (coil, the extracted divider and the CML buffer) at a fixed vctrl, one tank a deck, whose band bits and vctrl are sources altered between runs, four bands in one ngspice session | whole periods from 2 to 4.5 ns after a start from the probes' state (below) |
| vco load | lock band on a staircase from 0.35 to 1.35 V in 0.2 V steps, 40 ns at the first level and 15 ns at each other, from the probes' state | charge that the vctrl source delivers over each step, per volt, at the step's middle, which is a grid voltage |
| divider_delay | lock band at 0.85 V, with the divider at N = 24, its PFD load, the CML buffer, the TSPC and the output buffer into 200 fF, as in the loop bench's fit | median delay from a rising tank crossing through each divider stage to div |
| noise | lysynth.noise at the lock band and the control voltage at which the model's curve of that band reaches 2400 MHz | as in the reference manual on the noise estimates |

The grid of the bank is 0.45, 0.65, 0.85, 1.05 and 1.25 V for every band. The lock band is the band nearest 2400 MHz at 0.85 V. The lock band's staircase is printed as lock_mhz_at_*, with the gain (lock_gain_mhz_per_v_at_*) and the load (vctrl_load_pf_at_*) over each step, at the step's middle. The staircase's levels are those of the loop-gain bench, whose step middles are the grid, so its loads go to the plant file without interpolation.

The noise estimate runs at the lock voltage (lock_vctrl_v), where the model's curve of the lock band meets 2400 MHz. That curve is a not-a-knot cubic spline through the band's five early readings, as the model takes it. The staircase is not used for the lock voltage, because its 0.2 V steps of 15 ns read 0.5 to 1.7 MHz below steps of 0.1 V, and the voltage that it gives lies further from the one at which a settled, fully loaded tank runs at 2400 MHz (below).

### Tank settling

A tank started from rest drifts by several megahertz over about 100 ns, and a step of vctrl takes about 20 ns to settle, because the varactor gates relax through their bias resistors (failure note "VCO: frequency drifted for a microsecond after start"). A staircase with settled plateaus for every band would pass the bench's run time several times. Each grid point is therefore a separate run of 4.5 ns, which starts with the tank's common mode and tail voltage at the values of three probes (bands 0, 16 and 31 at 0.85 V, each run for 60 ns alone on its bias cell) interpolated to the middle of its four bands. Setting up the kit's devices for a tank costs about a second, more than such a run, so the 20 runs of four bands share one ngspice session.

A reading moves by about 0.13 MHz for every millivolt of the starting common mode, and by less than 0.01 MHz for every millivolt of the tail voltage (band 0 at typical, the grid session of commit f309d8d run again with its start state moved). Four neighbouring bands span under 3 mV of common mode at every corner, so a session's bands can share the state of their middle.

The bench prints the early readings less the probes (early_error00, early_error16 and early_error31) and less the lock band's staircase at 0.55, 0.75, 0.95 and 1.15 V (early_error13 at typical, named by the lock band's code), so that their accuracy is known at every corner. Between grid points the early readings are taken on the model's spline. At the three corners the early readings lie 0.0 to 2.5 MHz above the probes and 2.3 to 4.6 MHz above the staircase (`signoff sim signoff/lysynth.toml blocks`, commit e32bdcb, schematic with the extracted divider). Both references lie somewhat below the settled values. The probes still rise by about 0.3 MHz in 10 ns at 60 ns. In band 14 at typical a staircase with 25 ns plateaus read 0.4 to 0.8 MHz below one with 60 ns plateaus, where the bench's staircase has 15 ns plateaus, and in band 13 at typical the bench's steps of 0.2 V read 0.5 to 1.7 MHz below steps of 0.1 V (`signoff sim signoff/lysynth.toml blocks --corner tt` on the schematic with the extracted divider, commit f309d8d with steps of 0.1 V against e32bdcb). The early readings are therefore best taken as within about 3 MHz of the settled frequency, and mostly above it.

The noise estimate's own tank, fully loaded and settled for 100 ns, ran at 2401.7 MHz at the lock voltage of the early readings in that run of f309d8d (0.856 V). The staircase of e32bdcb reaches 2400 MHz at 0.882 V by linear interpolation, where that tank would run about 4 MHz fast at the band's gain of about 160 MHz/V.

The VCO bench's tank loads gave the fully loaded tank's frequency within 0.1 MHz when its tank carried the first divider cell alone. That was found once at typical, on the schematic divider, in band 14 on a staircase from 0.45 to 1.25 V over 390 ns, with the divider, PFD, CML buffer, TSPC and output buffer of the loop bench's fit on one tank and the first divider cell and CML buffer on the other. The tank now carries the whole extracted divider, and the comparison was not repeated.

### Operating point

Every tank deck gives the bank's switch nodes a first guess of 0 V (.nodeset), whether the switch is on or off. Without it, Newton's method missed the operating point at the fast corner whenever one of the two largest switches was on, and gmin stepping through the divider then took about 5 s for each grid run (failure note "Blocks bench: gmin stepping at every fast-corner grid run"). The guess leaves the solution where it was. Band 20 at fast read the same to the last digit with and without it.

### Pump mismatch samples

The sample deck holds the bias cell and the pump in the same order as the pump bench's operating-point deck and puts the switch drivers after them, so the kit draws the same mismatch for the same seed. Sample k therefore gives the pump bench's mismatch_pct of its sample k (-0.786 % and -2.161 % for seeds 1 and 2 at typical in both benches). The samples run at the bench's own corner.

### Limits

At typical and fast the off-state leakage lies within 2.3 pA over the whole sweep, which is the simulator's minimum conductance (gmin, 1e-12 S) across the switches, so there the printed leakage is an upper bound. At the slow corner (125 C) it is -49 to -51 pA, out of the filter. The plant file holds every band on the grid alone, because its bands share one list of control voltages. The load on vctrl comes from the lock band alone, and the levels beyond the window (0.35 and 1.35 V) are read on its staircase only.

### Results

The figures below come from `signoff sim signoff/lysynth.toml blocks` on the schematics with the divider's first sizing and its estimated wiring, one corner at a time, with `make model-typical` for typical, before the divider was drawn. They were not regenerated for the drawn divider; the README gives the blocks bench's rows and the jitter shares of the extracted divider from the last CI run. The jitter is an estimate from simulated sensitivities and device noise. peak_reduction is a stretch row and is missed at every corner.

| figure | tt | slow | fast |
|---|---|---|---|
| bias current (uA) | 10.15 | 10.70 | 9.83 |
| vhold (V) | 0.850 | 0.807 | 0.893 |
| up current at vhold (uA) | 99.06 | 81.50 | 120.28 |
| down current at vhold (uA) | 99.11 | 81.54 | 120.33 |
| mismatch at vhold (%) | -0.049 | -0.056 | -0.043 |
| worst of 10 samples (%) | -2.16 | -1.80 | -2.42 |
| reset pulse (ps) | 189.9 | 239.5 | 150.8 |
| skew, up minus down (ps) | -0.7 | -2.8 | -1.6 |
| R1 (kOhm) | 9.606 | 11.081 | 8.314 |
| C1 of 50 units (pF; the present 70 units read 127.26, 142.79 and 112.55 in run AM) | 90.90 | 102.00 | 80.39 |
| C2 (pF) | 0.500 | 0.563 | 0.441 |
| R3 (kOhm) | 1.988 | 2.275 | 1.731 |
| C3 (pF) | 0.500 | 0.563 | 0.441 |
| band 0 at 1.25 V (MHz) | 2703.3 | 2626.2 | 2788.1 |
| band 31 at 0.45 V (MHz) | 2156.2 | 2070.5 | 2254.1 |
| lock band | 14 | 9 | 22 |
| vctrl at 2400 MHz in the lock band (V) | 0.812 | 0.849 | 0.860 |
| load on vctrl at 0.85 V (pF) | 2.46 | 2.24 | 2.63 |
| divider delay (ps) | 577 | 759 | 439 |
| peaking_int_db | 1.24 | 0.99 | 1.58 |
| peaking_frac_db | 1.33 | 1.06 | 1.70 |
| jitter_ps | 0.660 | 0.928 | 0.437 |
| frac_spur_dbc | -48.6 | -49.1 | -47.7 |
| spread_ppm | 4521 | 4524 | 4518 |
| peak_reduction_db | 14.93 | 14.95 | 14.90 |
| cold_start_us | 24.55 | 24.60 | 24.51 |

C2 and C3 include the filter's estimated wiring (10 fF each) and the end capacitance of the resistors beside them.

### Run time

The bench runs one ngspice process at a time, the noise estimate's included, each in its own folder under the run folder, and then the model. It prints blocks_cpu_seconds for its own runs, noise_cpu_seconds, model_cpu_seconds and the whole as cpu_seconds.

| CPU seconds, CI run N (commit 2681a75) | tt | slow | fast |
|---|---|---|---|
| block runs (blocks_cpu_seconds) | 550 | 558 | 759 |
| noise estimate (noise_cpu_seconds) | 280 | 265 | 286 |
| model (model_cpu_seconds) | 76 | 79 | 81 |
| whole bench (cpu_seconds) | 906 | 902 | 1,126 |

The fast corner had cost three times the typical one (2,614 against 856 CPU seconds at commit 308d0e3), because the divider's held state could not be reached by the operating point at fast (doc/failures/divider-held-state-fast.md). It now costs 1.24 times as much, most of it in the block runs, and that difference was not traced further.

model/typical.json is a generated file: `make model-typical` runs this bench at typical through `signoff sim` and copies its plant file there, for the logic bench. The committed copy comes from the bench's run at typical at commit 20db4e8, with the final divider from its extracted layout. The target copies the plant file even when a row of its run misses, because the rows that miss at tt (peak_reduction, cifb_quantization and mash_quantization) are the model's own. On that plant every case of the logic bench passes (doc/logic.md).
