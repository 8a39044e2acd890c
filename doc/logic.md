# Logic

The logic is synthesisable SystemVerilog in rtl/, one module a file, for sky130_fd_sc_hd. The top, `lysynth_logic`, runs in two clock domains at the reference rate. The ref_clk domain holds the APB3 register block, the start-up sequencer, the band search, the lock detector and the mode rules. The div_clk domain holds the triangle generator, the CIFB modulator and a counter of div_clk edges. The divider word register takes the same divider output on a pin of its own, word_clk, so that p[3:0] leaves without the delay of div_clk's clock tree. Every output that reaches an analog block or the system comes straight from a flip-flop. Both domains take the asynchronous active-low rst_n, each through its own reset synchroniser, so that reset is applied at once and released on the domain's own clock.

## Modules

| module | file | domain | function |
|---|---|---|---|
| lysynth_logic | rtl/lysynth_logic.sv | both | top, port table below |
| apb_registers | rtl/apb_registers.sv | ref_clk | APB3 slave, registers, write rules, sticky bits, irq |
| mode_select | rtl/mode_select.sv | ref_clk | permitted mode changes, bias and lock time-outs in reference cycles |
| sequencer | rtl/sequencer.sv | ref_clk | power-up, search, acquisition, lock and calibration failure |
| band_search | rtl/band_search.sv | ref_clk | binary search of the bank and the neighbour comparison |
| count_sampler | rtl/count_sampler.sv | ref_clk | Gray count samples on both clock edges, edge difference |
| lock_detect | rtl/lock_detect.sv | ref_clk | lock qualification and slip detection |
| word_sync | rtl/word_sync.sv | both | toggle handshake for the static words |
| reset_sync | rtl/reset_sync.sv | either | asynchronous assertion, synchronous release |
| edge_counter | rtl/edge_counter.sv | div_clk | 10-bit count of div_clk, registered in Gray code |
| triangle | rtl/triangle.sv | div_clk | spread ramp between the programmed ends |
| triangle_ends | rtl/triangle_ends.sv | div_clk | the triangle's turning points, folds, start, middle and step, registered a cycle ahead |
| cifb_modulator | rtl/cifb_modulator.sv | div_clk | single-bit third-order CIFB modulator with LFSR dither |
| cifb_products | rtl/cifb_products.sv | div_clk | the modulator's coefficient products in three registered stages |
| prefix_sum | rtl/prefix_sum.sv | div_clk | three-input sum with kept carry-save and Kogge-Stone nets |
| divider_word | rtl/divider_word.sv | word_clk | mode select of the word and the registered p = N - 16 |
| lysynth_divctl | rtl/lysynth_divctl.sv | div_clk | co-simulation top of the divider word alone |

`lysynth_divctl` wraps the triangle, modulator and word register with the reset values of the registers as constants. Its ports are one input vector `controls = {div_clk, rst_n, mode[1:0]}` and one output vector `word = p[3:0]`, because Verilator's vlnggen reorders scalar ports, and its word register is clocked by div_clk. The loop bench uses it through d_cosim.

## Ports

| port | direction | reset | meaning |
|---|---|---|---|
| ref_clk, div_clk, rst_n | in | | reference, divider output, asynchronous reset |
| word_clk | in | | the divider output again, wired to div beside div_clk, which clocks only the word register |
| psel, penable, pwrite, paddr[5:0], pwdata[31:0] | in | | APB3 access on ref_clk |
| prdata[31:0] | out | 0 | read data, zero outside a read |
| pready | out | 1 | no wait states |
| pslverr | out | 0 | refused write, in its access phase |
| pd | out | 1 | analog power-down |
| cp_enable | out | 0 | pump enable, registered from the sequencer's next state |
| hold | out | 1 | control voltage tied to vhold, registered from the sequencer's next state |
| band[4:0] | out | 16 | bank code |
| p[3:0] | out | 8 | divider word, N = 16 + p |
| out_enable | out | 0 | output gate |
| lock | out | 0 | lock indication, the same flop as out_enable |
| irq | out | 0 | status interrupt, registered a cycle after its cause |

The register map is given in Registers.

## Clocking

| clock | period in the flow | contents |
|---|---|---|
| ref_clk | 10 ns | registers, sequencer, band search, lock detection, mode rules |
| div_clk | 8.5 ns | counter, triangle, modulator |
| word_clk | 8.5 ns | word register |

div_clk and word_clk run only while the VCO runs, so the div_clk domain stays in reset, or holds its state, while pd is asserted. The two pins must be wired to the same divider output, with arrival times that differ by less than 0.2 ns, which the constraints hold as a clock uncertainty between the two clocks. The word register takes v from the modulator's x3 flop and the mode words from the handshake's copy, which leave after div_clk's tree. In the routed design of the flow bench (Results) the earliest of them reaches the word register 0.99 ns after the edge at the fast corner, a hold slack of 1.00 ns, so word_clk may arrive up to about 1 ns after div_clk at the logic's pins.

Mode, park, fraction, base and spread words cross to the div_clk domain through `word_sync`. The ref_clk side keeps a copy of the 79-bit word and toggles a request when the registers differ from it and no transfer is pending. The div_clk side takes the copy two cycles after the toggle reaches it and toggles an acknowledge back. The copy does not change while a transfer is pending, so the words are stable when taken. A word written while pd is asserted is taken within five div_clk cycles of the VCO's start.

The div_clk edge count crosses to the ref_clk domain in Gray code. It is sampled twice in every reference cycle, on the rising edge of ref_clk (aligned sample) and on the falling edge (offset sample), and both samples are resolved on the following rising edge. In lock the div edges fall on the rising edges of ref_clk, so the aligned sample is undecided and only the offset sample is used for counts. Note that the offset sample has only half a reference period to resolve, so the flow must time the path from the falling-edge flops at half the ref_clk period.

## Start-up sequencer

| state | code | pd | hold | cp_enable | out_enable | left when |
|---|---|---|---|---|---|---|
| POWER_DOWN | 0 | 1 | 1 | 0 | 0 | pd is cleared |
| BIAS_WAIT | 1 | 0 | 1 | 0 | 0 | 2 us have passed |
| SEARCH | 2 | 0 | 1 | 0 | 0 | the band search ends |
| ACQUIRE | 3 | 0 | 0 | 1 | 0 | lock is qualified, or 20 us pass |
| LOCKED | 4 | 0 | 0 | 1 | 1 | a slip |
| UNLOCKED | 5 | 0 | 0 | 1 | 0 | lock is qualified again |
| CAL_FAIL | 6 | 0 | 1 | 0 | 0 | pd is set |

hold, cp_enable, out_enable and lock are flip-flops loaded from the sequencer's next state, so they change on the same edge as the state. Decoded from the three state bits, as they were before, cp_enable pulsed low and hold pulsed high for the skew between the bits at every move from ACQUIRE (011) to LOCKED (100). pd and band come from register flops, p from the word register and irq from a flop of its own. The flow bench traces each of these ports in the routed netlist back through single-input cells to a flip-flop (lysynth/controls.py), and the project row logic_controls_registered holds the count of those that are not to 0.

Writing pd as 1 returns the sequencer to POWER_DOWN from any state. The bias wait is 200 reference cycles and the lock time-out 2000 (180 and 1800 in fractional mode), so both hold at either reference. During BIAS_WAIT and SEARCH the triangle is parked at its middle.

A search that ends with a failure goes to CAL_FAIL. An acquisition that times out, or a lock lost within 2048 reference cycles of being declared, is a failed attempt. The first failed attempt starts a new search and the second ends in CAL_FAIL. A lock that has held for 2048 cycles clears the count of failed attempts. A later loss starts a new search when CONTROL.relock is set, and otherwise goes to UNLOCKED, where the loop stays closed and the lock detector may declare lock again. Every loss of lock sets the sticky STATUS.lock_lost bit on the same edge that clears lock.

## Band search

The search decides the five bits of the band code MSB first, starting from code 16. Each trial waits 24 reference cycles for the tank to settle and then counts div_clk edges over 256 reference cycles. The modulator runs at the mode's word with the triangle parked, so the target is 256 counts in every mode (2400 MHz in integer and fractional mode, 2394.6 MHz in spread mode). The frequency falls as the code rises, so a count of 256 or more keeps the trial bit. The chosen code is then counted again, and so is its neighbour on the other side of the target (the next code up when the count was 256 or more). The code whose count is nearer 256 is kept, and a tie keeps the chosen code. Each count is registered and judged in the cycle after it, so a trial takes 281 cycles and the whole search seven trials, 19.67 us at 100 MHz.

A search fails when it ends at code 0 or 31 with its count more than 2 from 256, or when a lock has already been declared since power-up and the search ends more than 2 codes from the band of the last lock. The second rule keeps a changed reference from relocking at the wrong frequency (for example 2667 MHz when the reference becomes 100 MHz in fractional mode).

## Lock detection

The lock detector watches the difference between the offset-sampled div_clk count and a free-running count of ref_clk, modulo 1024. Neither count is cleared between windows. The difference stays constant while each div edge lies within half a reference period of its ref edge, at least seven times the modulator's own phase wander (-0.61 to +0.66 ns over the first 3000 cycles in spread mode, -0.56 to +0.56 ns in fractional mode, from the bit-true sequence), and any change of 1 is a slip. The aligned sample tells on which side of the ref edge the div edge falls.

The detector keeps the reference difference added to the free-running count, one ahead of each cycle, and compares the offset count with it, which moves exactly when the difference does and keeps the subtraction off the slip's path to the sequencer. Qualification restarts whenever the difference moves. Its four windows of 64 reference cycles then start at the next change of side (a zero crossing of the phase), or after 512 cycles without one for a loop that settles on one side of zero. Lock is declared after the four windows pass with no move, and the difference at that moment is kept. Once locked, any move is a slip, which clears lock and the output gate on the same edge.

A constant frequency error moves the phase by half a reference period in 1/(2 e) cycles for a relative error e. Counted from a zero crossing, an error above 1950 ppm (4.7 MHz at the VCO) therefore always moves the difference before the four windows end, so lock is never declared for it. A smaller error can be declared locked, and its slip within the 2048 cycles that follow is a failed attempt. Below 2.3 MHz half a window takes longer than the 512-cycle fallback, so the windows may start anywhere in it.

## Mode select

| mode | code | reference | base | modulator input u | N |
|---|---|---|---|---|---|
| spread | 00 | 100 MHz | 23 | triangle output | 23 + 2 v, mean 24.000 to 23.892 |
| fractional | 01 | 90 MHz | 26 | 87381 | 26 + 2 v, mean 26.667 |
| integer | 1x | 100 MHz | none | modulator held at zero | 24 |

The bases, the fractional word and the spread words are registers with these reset values. While pd is cleared, a CONTROL write may not enter or leave fractional mode, and the word registers take no write. A switch between integer and spread mode is accepted while running, because both run from 100 MHz at N = 24.000 at the top of the spread. Any other mode or word write while running is refused with pslverr in its access phase and sets the sticky STATUS.write_refused bit, and the whole write is then ignored.

During reset the word gives N = 24. A word computed at a rising edge of div_clk sets the length of the divider cycle that the same edge starts. In the co-simulation it reaches the divider's p pins about 0.9 ns after the edge through the bridges and the kit's buf_2 drivers.

## Modulator

The modulator has unit integrator gains and input coefficients equal to its feedback coefficients. Each integrator adds a_i (u - v), with u = word / 2^18, and the output bit is the sign of the third integrator. The coefficients are integers over 2^12.

| coefficient | target | integer | value |
|---|---|---|---|
| a1 | 0.04347 | 178 | 0.043457 |
| a2 | 0.28654 | 1174 | 0.286621 |
| a3 | 0.7996 | 3275 | 0.799561 |

The noise-transfer poles that these integers give are 0.66992 and 0.76526 +- 0.27668j, at most 0.00052 from 0.6694 and 0.7655 +- 0.27658j.

The products a_i u are formed in cifb_products in three registered stages: u and 3u, then two partial sums of shifted u and 3u for each product, then their sum, registered once for each value of the fed-back bit, the second time with the feedback constant subtracted. The integrators therefore take u, and their enable, three div_clk cycles late, and they stay cleared for three cycles after reset or after the modulator is enabled. The word register keeps the integer ratio 24 until they run.

Each integrator's next state is summed from registered operands for both values of v, and v, which comes out of the full carry of x3, only selects between the two sums. Every sum is a prefix_sum instance, a carry-save row and Kogge-Stone carries whose nets are kept through synthesis. ABC, left free, had mapped the same sums into chains of or4, o41a and a2111oi cells of 0.7 to 1.3 ns each at the slow corner, which it cannot see, because it maps at typical (doc/failures/flow-integrator-mapping.md). The triangle's candidates and comparisons are prefix_sum instances for the same reason.

The first state carries 30 fractional bits in 28 bits, a range of +-0.125, and holds the mean of v to the word exactly. The second and third carry 12 fractional bits in 13 and 14 bits, a range of +-1 and +-2, and their inputs (x1 and the products) are floored to 2^-12. Their error enters after the first integrator, so it is shaped one order less than the quantizer's own, from a step of 2^-12 against the quantizer's step of 2. Over 65536 cycles at 87381, 116916 and 124000 the power of v below 0.011 of the clock (1 MHz at 90 MHz) moved by -0.4, +1.2 and +1.0 dB against the full-width integrators', and below 0.22 of the clock (20 MHz) by at most 0.1 dB (bit-true reference, run once, as much as two sequences of the same modulator differ). The floor cannot bias the mean of v, which the first integrator sets. A zero-mean dither of one input-word LSB (+-2^12 on the states' scale, 2^-18) from a 23-bit LFSR (x^23 + x^18 + 1, seed 0x2AAAAA) enters the first integrator, because an undithered single-bit modulator falls into limit cycles at simple words.

The bit-true reference in lysynth/logic.py gave these figures for the dither over 65536 cycles from reset.

| run | 2^-30 (one state LSB) | 2^-18 (one input LSB) |
|---|---|---|
| first cycle that differs from the undithered sequence at u = 87381 | 13,317 | 58 |
| cycles that differ at u = 87381 | 9,114 | 15,690 |
| period at u = 1/2 (undithered: 356) and u = 1/4 (undithered: none up to 1000) | none found | none found |

No limit cycle appears at 87381 with or without dither. A sweep of 61 words from 0.2 to 0.8 over 16384 cycles each from reset reached integrator peaks of 0.0435, 0.284 and 0.773. Steps between any two of 0.2, 0.5 and 0.8, each after 4096 cycles at the first word, reached 0.052, 0.352 and 0.941, so every state stays at least 2.1 times inside its range and the integrators do not wrap for inputs from 0.2 to 0.8. Over the first 8192 cycles in which the integrators run, the mean of N was 26.666748 against 26.666664 at u = 87381, and 23.892090 against 23.891998 at 116916, inside the tests' tolerance of 0.0005. These figures come from the bit-true reference with the three product stages and the 2^-12 integrators.

## Triangle

The triangle keeps 6 fractional bits below its 18 output bits and steps by 571/64 LSB each cycle. Its turning points, folds, start, middle and step follow from words that change only while powered down, so they are registered a cycle ahead in triangle_ends, with the reset words' values at reset. Each ramp cycle forms the four candidates (a step either way and a fold at either end) and both comparisons side by side as prefix_sum instances and selects one. It starts at 131072 going down when spread mode runs, and parks at the middle of its ends, 123994 (u = 0.473), otherwise. A step past either end is folded back inside the range, so the mean slope stays exactly 571/64 LSB. The period is 3173 or 3174 cycles, 3173.3 on average, which is 31.51 kHz at 100 MHz.

## Synthesis

`make build` maps `lysynth_logic` to sky130_fd_sc_hd at the typical Liberty corner with Yosys (read_slang) and refuses any latch. It gave 7350 cells, 943 of them flip-flops (725 dfrtp, 208 dfstp, 10 dfrtn), and 59,451 um2 of cell area, with no latch. The divider word alone (triangle, modulator and word register, as `lysynth_divctl`) maps to 3883 cells and 26,504 um2. The kept nets of the prefix sums account for most of the growth from 4902 cells and 47,500 um2 before them, because ABC may not merge across them. tests/test_rtl.py repeats the synthesis of both tops without the kit's low-power cells and checks that no latch appears.

## Flow

The flow bench of signoff/lysynth.toml (`python3 -m lysynth flow`, also `make flow`) runs the stock OpenROAD flow scripts in $FLOW_HOME on `lysynth_logic` for sky130hd, from synthesis of the Makefile's RTL list to detailed routing (flow/config.mk, flow/constraints.sdc). The flow runs on one thread (NUM_CORES), and its run folder is orfs/ in the bench's own folder, or build/flow/orfs for `make flow`. The routed design is then extracted with OpenRCX and timed once by flow/figures.tcl, which prints the slack of each corner. Its power is taken by flow/power.tcl from a simulated workload (Power).

### Floorplan

The core is square and holds the synthesised cells at 35 % utilisation, which gave a die of 416 um by 416 um in run B35 and of 454 um by 454 um for the present RTL (73,013 um2 of cells after the floorplan). Global placement aims at a density of 0.55, and the pins are placed by the flow. The ports are buffered with buf_4 (BUFFER_PORTS_ARGS), in place of the clkdlybuf4s15_1 delay cell that the flow picks, and the clock tree synthesis builds trees for ref_clk and div_clk only (CTS_ARGS), so that word_clk reaches its four flops as a plain net (doc/failures/flow-word-clock-tree.md). The platform's full-adder map is cleared, so that the adders take Yosys's Kogge-Stone carries and are mapped by ABC (doc/failures/flow-ripple-adders.md), and ABC maps one module at a time (doc/failures/flow-flat-mapping.md), with the platform's typical Liberty (doc/failures/flow-typical-mapping.md). Synthesis then gave 6546 cells and 60,175 um2 in run B35. Run B45 held the same cells at 45 % and 0.60 and came out 0.23 ns worse at the slow corner (Results).

### Routing

Global routing keeps half of met1's tracks and 0.3 of every other layer's for the detailed router (flow/fastroute.tcl), because the cells' pins crowd met1. The pin access before global routing takes one access point a pin (flow/pin_access.tcl), and detailed routing reuses it (-no_pin_access) instead of computing its own. An antenna violation left after detailed routing is repaired by flow/antenna.tcl, which inserts diodes and routes again with a pin access of its own at the same setting, up to five times. The stock repair is skipped, because it would route again with -no_pin_access, and the new diodes have no access points (DRT-0218). The figures behind these settings are in Results.

### Constraints

The clocks take the periods in Clocking. The 8.5 ns of div_clk are 23 cycles of 2.7 GHz, the fastest that the band search can reach, and word_clk, the same divider output on its own pin, takes the same period with no relation set between the two, so the paths from the modulator to the word register are timed as one clock's.

| ports | clock | delay (ns) | reason |
|---|---|---|---|
| psel, penable, pwrite, paddr, pwdata | ref_clk | 3.0 in | 30 % of the period for the APB bridge's flops and wiring |
| prdata, pready, pslverr | ref_clk | 3.0 out | 30 % of the period for the bridge's wiring and setup |
| pd, cp_enable, hold, band, out_enable | ref_clk | 2.0 out | static controls into the analog blocks beside the logic |
| lock, irq | ref_clk | 3.0 out | status into the system |
| p[3:0] | word_clk | 6.05 max, -0.12 min out | the extracted divider takes a new word from 0.12 to 2.45 ns after div (flow/word_window.toml) |
| rst_n | none | | asynchronous, see the crossings |

Every input is driven by a buf_2 and every output carries 20 fF. Each crossing between the clock domains lands on the first stage of a synchroniser, or on the held word of the toggle handshake, and is bounded by a maximum delay that ignores clock latency, with a minimum delay of 0. No false path is set.

| from | to | maximum (ns) |
|---|---|---|
| rst_n | ref_reset and div_reset | 5.0 |
| word_transfer.request | word_transfer.request_meta | 4.25 |
| word_transfer.taken | word_transfer.acknowledge_meta | 4.25 |
| word_transfer.held | word_transfer.target | 8.5 |
| div_edges (Gray count) | sampler.aligned_meta and sampler.offset_meta | 2.5 |

The Gray count's bound is a quarter of the reference period, so that the offset sample stays clear of the div edges in lock. Synthesis merges the top Gray bit with the binary count's top bit, so the whole counter is the source. The path from the falling-edge offset sample to the rising-edge stage is timed at half the ref_clk period as an ordinary path.

### Corners

| corner | Liberty | use |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | setup and hold, repaired by the flow |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | setup and hold, repaired by the flow |
| typical | sky130_fd_sc_hd__tt_025C_1v80 | power, and the flow's synthesis |

The kit has no 125 C Liberty for sky130_fd_sc_hd, so the slow corner is taken at 100 C. Every delay is derated by 5 % (0.95 early, 1.05 late), and the flow repairs hold with a margin of 0.05 ns (HOLD_SLACK_MARGIN). Repair is held to the worst 5 % of the failing endpoints without its last gasp (TNS_END_PERCENT, SKIP_LAST_GASP), because the flow must fit the few CPU minutes left in CI. Power is taken at typical with both clocks at 100 MHz.

### Power

Power is estimated from the switching of a simulated workload. The flow writes the netlist of the routed design from its odb (flow/netlist.tcl), leaving out the tap, fill and decap cells, which have no signal pin, and flow/activity_bench.sv runs it in Icarus on the kit's Verilog models (FUNCTIONAL). The combinational cells have no delay and every flip-flop has the models' unit delay of 1 ns, so the clock trees cannot race. Glitches are therefore not counted, and the figure is the power of the logic's functional switching.

The bench brings the logic up as software does. It releases reset, writes CONTROL with spread mode and pd still set, writes it again with pd cleared, and then reads STATUS every 16 reference cycles. div_clk stands for an ideal locked loop. It runs while pd is low, and each of its rising edges follows a ref_clk edge by 1.5 ns, so the Gray count changes 2.5 ns after the ref edge, midway between the aligned and the offset sample. Every count of the band search is then exactly 256, so the search keeps every bit and ends at code 31, and the lock detector qualifies after its fallback of 512 cycles. The bench fails when STATUS does not show POWER_DOWN, BIAS_WAIT, SEARCH, ACQUIRE and LOCKED in that order, when lock is not asserted within 3200 reference cycles of the pd write, when lock falls during the window, or when any output is unknown after reset is released.

The VCD holds the 3174 reference cycles that follow lock, with the bus idle. That is one whole period of the triangle (3173.3 cycles on average), so the modulator's input takes every level of the ramp once falling and once rising, and the mean does not depend on where in the ramp lock falls. OpenSTA reads the VCD with `read_vcd -scope activity_bench/dut`, reports its annotation (report_activity_annotation), and takes report_power at typical with div_clk redefined at 10 ns. A pin without VCD activity falls back to OpenSTA's propagated activity, so the flow prints no figure unless the VCD annotates at least 95 % of the pins and 95 % of the register outputs. The same report with OpenSTA's default activity (0.1 transitions a cycle with a duty of 0.5 on the inputs, propagated through the logic) is printed beside it as power_default_activity_mw and judges nothing. In `make flow` the simulation and the power step run on the detail-routed design (5_route.odb) with the parasitics that flow/figures.tcl extracts, and `python3 -m lysynth flow --power ODB --parasitics global` takes them alone on any design of the flow, with global-route, placement or no parasitics.

The routed figures of the present RTL are those of run B35 in Results (10.81 mW simulated, 28.44 mW default, with the VCD annotating every pin and register output, 30.2 CPU seconds of simulation and 12.1 of power). The figures below were taken before the RTL's timing repair, on the global-routed design (5_1_grt.odb) of `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder> VERILOG_FILES="<the Makefile's RTL list>" NUM_CORES=1 grt` on the RTL and flow files of commit 65c446f, run in three parts (synth, then floorplan place cts, then grt). Its power was then taken by `python3 -m lysynth flow --power <run folder>/results/sky130hd/lysynth_logic/base/5_1_grt.odb --parasitics global` at commit b4f8523, with the flow's global-route parasitics (estimate_parasitics -global_routing), so they are estimates from the global-routed layout, not from an extracted one. Up to global routing the run took 18.1 CPU minutes on one thread, of which 12.5 went to global routing.

| figure | simulated activity | default activity |
|---|---|---|
| power_mw, power_default_activity_mw (typical, both clocks at 100 MHz) | 10.65 | 102.67 |
| combinational (mW) | 5.16 | 95.86 |
| sequential (mW) | 2.73 | 4.04 |
| clock trees (mW) | 2.77 | 2.77 |
| pins annotated from the VCD | 26,898 of 26,898 | |
| register outputs annotated from the VCD | 586 of 586 | |
| lock after the pd write (reference cycles) | 2669 | |

The simulated netlist holds 8375 cells. The simulation step (netlist, compilation and 5873 reference cycles in Icarus) took 44.9 CPU seconds, of which about 2 s went to the netlist and the compilation. The power step took 13.7 CPU seconds. The clock trees draw the same power in both columns, because the VCD's clocks agree with the constraints. The two columns differ in the combinational logic, where the default activity gives 18.6 times the simulated power.

### Results

Every run below is `python3 -m lysynth flow` (the body of `make flow` and of the flow bench) in a scratch run folder, on one thread except where the table says otherwise. Its figures come from the detail-routed design (5_route.odb), extracted by OpenRCX and timed by flow/figures.tcl, and its power from the same design and parasitics with the activity of flow/activity_bench.sv. Run E is the exception: its figures are estimates from the global-routed design of the RTL before the repair of doc/failures/flow-slow-corner-arithmetic.md.

| run | RTL and flow files | floorplan and repair | setup slack, slow (ns) | of it, word ports and registers (ns) | setup slack, fast (ns) | hold slack, fast (ns) | route violations | power, simulated and default activity (mW) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| E | commit 128c0fa | 45 %, density 0.60, repair of the worst 5 % | -7.650 (global-routed) | -1.37, -7.65 | 0.717 | 0.151 | 1 antenna, then stopped | 10.65 (global-routed, RTL of 65c446f), 102.8 | 61.0, to the end of the first detailed routing |
| A | commit 528bbd1 less the word register's wait for the integrators | 35 %, density 0.55, worst 5 % | -1.182 | -1.18, -1.14 | 0.858 | 0.146 | 0 | not measured (the figures step stopped in OpenROAD after the slacks) | 58.3 |
| B45 | commit 254c58e, figures step of a638ae3 | 45 %, density 0.60, worst 5 % | -1.320 | -1.32, -1.18 | 0.786 | 0.144 | 0 | 11.16, 29.57 | 62.7 |
| B35 | commit 254c58e, figures step of a638ae3 (the committed flow files) | 35 %, density 0.55, worst 5 % | -1.089 | -1.09, -1.02 | 0.883 | 0.124 | 0 | 10.81, 28.44 | 71.6 |
| C | commit a638ae3 | 45 %, density 0.60, every failing endpoint and the last gasp (TNS_END_PERCENT 100, SKIP_LAST_GASP 0) | -1.296 | -1.30, -0.99 | 0.860 | 0.122 | 0 | 11.56, 31.71 | 52.7 |
| flow bench, two threads | commit 05e4aee, `signoff sim signoff/lysynth.toml flow --corner tt` | 35 %, density 0.55, worst 5 %, the routing of Routing | -1.136 | -1.14, -1.05 | 0.862 | 0.118 | 0 | 11.03, 28.88 | 28.9 on two threads, 17.0 min of wall time |
| flow bench | commit 857e8d6 (the committed flow files), in CI run W (doc/ci.md) | as above | -1.136 | -1.14, -1.05 | 0.862 | 0.118 | 0 | 11.03, 28.88 | 26.5, 27.0 min of wall time beside the other benches |
| F1 | RTL and flow files of commit eb33187, `signoff sim signoff/lysynth.toml flow --corner tt` | as above, ports on buf_4, no tree on word_clk | 0.520 | 1.255, 0.520 | 2.031 | 0.143 | 0 | 11.56, 27.97 | 11.5 (11.0 in OpenROAD), 11.6 min of wall time |

In CI run AG (commit 91a48a5, prefix_sum as generate blocks) the flow bench read setup_slack 0.569 ns, of which the word ports 1.255 ns and the register paths 0.569 ns, hold_slack 0.143 ns, no routing violation, controls_unregistered 0 and a logic power of 11.38 mW (27.76 mW with the default activity), and CI judged these figures (doc/ci.md).

Run F1 is the flow bench on the RTL of commit eb33187 (a commit of a branch that did not land, whose RTL landed in commit fe236c4 with prefix_sum's levels as generate blocks): controls from flip-flops, the word register on word_clk, products in three stages, integrator and triangle sums as prefix_sum instances, the later integrators at 2^-12 and the slip compare without the subtraction. Every setup and hold path meets at both corners. The worst setup paths at the slow corner, timed again on F1's routed design and parasitics, are the triangle's level (0.52 ns), its registered ends (0.59 ns), the products' second and third stages (0.68 to 0.74 ns), the first integrator (0.74 ns) and the band search's result (0.80 ns). p[3] leaves 1.20 ns after word_clk at the slow corner (0.07 ns to the pin, 0.79 ns from the flop, 0.09 ns of inverter and 0.24 ns of buf_4), 1.25 ns inside the window, and the earliest path into the word register, at the fast corner, arrives 0.99 ns after the word_clk edge. The traced ports (controls_unregistered) were all driven by flip-flops. The logic power rose by 0.51 mW against run AD's 11.05 mW, with 943 flip-flops against 865 in `make build` and the prefix sums' cells. The flow took under half of run W's CPU, because fewer paths failed before repair. Runs to the clock tree on small changes of the RTL moved the triangle's slack by 0.25 ns, so the 0.52 ns are a margin, not a bound.

The RTL and flow settings behind run F1 were chosen by runs of the stock flow to the clock tree (`make ... cts` with flow/config.mk in a scratch folder, on one thread, about 80 CPU seconds each), timed by OpenSTA at ss_100C_1v60 and ff_n40C_1v95 with placement parasitics and propagated clocks. Each row changes the row before it, except where it says otherwise. Every run met hold. The slacks at the clock tree came within 0.02 ns of the routed ones on the committed RTL of run AD (-1.045 against -1.059 ns).

| run | change | worst setup slack, slow (ns) | worst paths |
|---|---|---|---|
| base | RTL of run AD | -1.045 | products' sums -1.05, integrators -1.00, p -0.99 |
| 1 | word register on word_clk with reset-to-zero flops, products in three stages, both feedback sums with v at the end, band-search decision cycle, registered controls | -0.385 | x2 -0.38, triangle's middle -0.36, triangle's level -0.31 |
| 2a | 1 with or4, nor4 and o41a cells banned (DONT_USE_CELLS) | -0.390 | x2 -0.39, triangle's middle -0.38 |
| 2b | 1 with the triangle's ends in a module of their own | -0.329 | x2 -0.33, x1 -0.22, x3 -0.20 |
| 3 | 2b with x2 and x3 at 20 fractional bits | +0.048 | x3 0.05, x2 0.10 |
| 3m | 3 with SETUP_SLACK_MARGIN 0.3 | +0.143 | products 0.14, x3 0.16 |
| 4 | 3 with x2 and x3 at 18 fractional bits | -0.128 | x3 -0.13, x2 -0.12 |
| 4r | 4 with every failing endpoint repaired (TNS_END_PERCENT 100) and SETUP_SLACK_MARGIN 0.3 | +0.059 | x2 0.06 |
| 4s | 4 synthesised at the slow corner's Liberty (override of LIB_FILES) | -0.148 | x3 -0.15 |
| 4d | 4 with or3, nor3, or4, nor4 and o41a cells banned | -0.017 | x3 -0.02 |
| 5 | 4 with x2 and x3 at 12 fractional bits | -0.781 | x3 -0.78 |
| 6 | 5 with every integrator sum a prefix_sum (kept carry-save and Kogge-Stone nets) | +0.092 | sequencer state 0.09 through the count sampler's subtraction |
| 7 | 6 with the phase difference registered | not kept | a logic bench case failed (doc/failures/logic-slip-difference.md) |
| 8 | 6 with the slip compared against the expected count | +0.223 | triangle's level 0.22 |
| 9 | 8 with the triangle's start and step registered | -0.009 | p -0.01 (two clkbuf_16 levels on word_clk, a delay cell on the port) |
| 10 | 9 with no clock tree on word_clk and ports on buf_4 | +0.136 | triangle's level 0.14 |
| 11 | 10 with the triangle's candidates and comparisons as prefix_sum instances | +0.503 | products 0.50, triangle's level 0.51 |
| 12 | 11 with prefix_sum written as generate blocks (the committed form) | +0.292 | triangle's level 0.29 |

Runs 2a, 3m, 4r, 4s and 4d changed only the flow's settings and were not kept. Run F1 routed run 11's RTL and flow files.

The flow bench in CI run AB (commit 54d31c4) was the last run of the RTL before these changes, and CI judged its figures (doc/ci.md). Its constraints hold p[3:0] to the window that `make divider-window` measured on the extracted divider, 0.09 to 2.67 ns after div (doc/blocks.md, Divider timing), in place of the 0.5 to 2 ns assumed before. It read setup_slack -1.007 ns at the slow corner, of which the word ports -0.49 ns and the register paths -1.007 ns, hold_slack 0.118 ns, no routing violation and a logic power of 11.02 mW. The rest of this section describes run W and the runs before it, with the old window.

The flow bench in CI run W is the run of the committed flow files of its time, and CI judged its figures (doc/ci.md). The two-thread run and run W gave the same figures. Their RTL, floorplan and repair are those of B35, and they differ from B35 in their routing settings, which moved the slacks by less than 0.05 ns. In B35 the logic held 6546 cells after synthesis (60,175 um2) on a core of 414 um by 411 um. Both corners meet hold, and the fast corner meets setup everywhere. At the slow corner two kinds of path miss. The word ports miss the divider's window because the div_clk tree alone delays the word register's clock by 1.70 ns and its flip-flop adds 1.16 ns, so p[3] changes 3.09 ns after div against the window's 2 ns (signoff/pending, flow-word-window). Between registers the modulator's integrators, its four-input product sums and the triangle miss by up to 1.02 ns after the flow's repair had sized and buffered them (modulator x1 -1.02 ns, products term2_high -0.94 ns, x3 -0.82 ns, the triangle's level -0.71 ns), and the band search's result by 0.58 ns. The denser floorplan of B45 did worse by 0.16 to 0.23 ns on both kinds of path. Run C repaired every failing endpoint with the last gasp on the floorplan of B45, which gained 0.19 ns on the register paths against B45 and 0.03 ns against B35, so the flow's repair cannot close the register paths, which need the RTL to do less in a div_clk cycle. Its single detailed routing needed no antenna diode, so it took fewer CPU minutes than B35.

The power of B35 splits into 4.04 mW in the flip-flops, 3.14 mW in the combinational logic and 3.63 mW in the clock trees with the simulated activity, against 5.48, 19.34 and 3.63 mW with OpenSTA's default activity. The default activity fell from run E's 102.8 mW to 28.44 mW with the registered products, because the deep sums that it propagates through are gone.

B35 took 71.6 CPU minutes on one thread, too many for CI, which had 10 to 37 of its 240 CPU minutes left (doc/ci.md). Detailed routing took 56 of them (3,360 s in three passes, the later two after antenna diodes, each starting with a pin access of 7.5 to 9 minutes), global routing 11.1 (449 s of it the pin access), and synthesis to the clock tree 3.0. Run D ran B35's detailed routing step alone without its own pin access (DETAILED_ROUTE_ARGS with -no_pin_access), which reached 0 violations in 1,183 CPU seconds against 1,919, and then stopped on the stock antenna repair's diodes with DRT-0218. The routing steps were then run again from B35's clock-tree design (4_cts.odb), on one thread, with `make ... do-route` and detailed routing without its own pin access.

| run | global routing's layer adjustment | violations after the first iteration | detailed routing (CPU s) | antenna violations left |
|---|---|---|---|---|
| fr20 | 0.2 on every layer (the platform's) | 2,771 | 1,238 | 2 |
| fr40 | 0.4 on every layer | 2,369 | 1,040 | 1 |
| fr_m1 | 0.3, met1 0.5 (flow/fastroute.tcl) | 2,207 | 1,002 | 0 |

A fourth run, at 0.3 on every layer, was stopped before its detailed routing ended. In these runs the global router also repaired antennas with a ratio margin of 20 %, and still left the violations of the table. Global routing had put the worst net (net1840) at a met1 side-area ratio of 176 against the rule's 400, and detailed routing at 456. A repair by jumpers after detailed routing inserted none. Diodes inserted after global routing with a margin of 60 % (46 diodes) ended the following detailed routing with an assertion in its pin access, because they had no access points. The repair therefore stays after detailed routing and routes again with its own pin access (flow/antenna.tcl).

The pin access itself took 450 CPU seconds with the default and 134 s with one access point a pin, on B35's clock-tree design. Two routing runs from the clock-tree design of a first full run on the committed RTL, both on two threads, compared the two settings. With one access point the detailed routing took 518 CPU seconds and its antenna repair (two diodes, with its own pin access) about 370, and global routing 500 s in all, where the default's global routing took 731 s and its iterations of detailed routing about 300 s each. The run with the default, whose antenna repair took its pin access at one access point, stopped there with DRT-1231 (a pin without an access point), so the setting must be the same before global routing and in the repair. The slacks of the routed design with one access point were within 0.003 ns of the same design routed on four threads with the default, and in the two-thread flow bench the routing steps took 23.7 of its 28.9 CPU minutes (global routing 7.6, detailed routing with its antenna repair 16.1). On one thread, in CI run W, they took 22.5 of 26.5 (7.4 and 15.1).

Between registers one more repair was tried on the RTL, up to the clock tree only. The products were formed in two stages from u (shift sums of u in the first cycle, the rest from 3u in the second), and the dither was added to the first term a cycle ahead, so that x1 takes a two-input sum. Run to the clock tree and timed at ss_100C_1v60 with placement parasitics, the worst register path came out at -2.30 ns against -1.42 ns for the committed RTL in the same steps. The three-input sums from u and the integrators got worse, because ABC relaxed each module to its new deepest path. The attempt was not kept. The register paths need the RTL to do less in a div_clk cycle than this, and the word ports need the window of the extracted divider (signoff/pending, flow-word-window).

## Tests

tests/test_controls.py synthesises the logic with Yosys into the kit's cells and traces pd, cp_enable, hold, band, out_enable, p, lock and irq to flip-flops, and finds exactly the decoded ports of a stand-in (tests/cases/controls_decoded.sv: two decoded from a state, an AND of two flops, one from an input and one tied low), while its band through an inverter and its p pass. Hand-written netlists check a flop seen through buffers, inverters and a delay cell, a flop's inverted output, a gate of two flops, a buffer from an input, a latch, a loop of buffers and a missing driver, and a garbled netlist, a net with two drivers, a missing or input port and an unreadable file must fail.

tests/test_rtl.py runs the RTL in Icarus against the bit-true reference in lysynth/logic.py: the mean of N against the word over the first 8192 cycles in which the integrators run, the poles from the RTL's own integers, the dither's size and effect, the triangle's ends, step and period, the word register in every mode, and synthesis without latches. tests/test_logic_cosim.py runs `lysynth_divctl` in ngspice through d_cosim and checks the word on the analog pins. tests/test_logic_bench.py tests the logic bench's checks on traces with known answers, in both directions, and with missing or garbled results. tests/test_flow.py reads known slack, power, routing and annotation reports and activity bench logs from tests/cases/flow_*, takes the worse corner in both orders, keeps a negative slack negative, and fails on a missing or garbled report, on a VCD that annotates half the pins, no pin, or most register outputs not at all, and on a bench log without lock, with unknown outputs or with a search that had to start again. It also runs the activity bench on the RTL, which must lock within 40 cycles of the sequence's own 2654 and give a VCD of exactly the window, and on a stand-in top (tests/cases/flow_activity_stub.sv) that never locks, drives an unknown word or drops lock in the window, each of which must fail.

## Logic bench

`python3 -m lysynth logic` runs two simulations in Icarus. The reset bench (tests/cocotb/reset_bench.sv) asserts rst_n with both clocks stopped, runs both clocks through and after reset for 2000 reference cycles and reads every register address, and counts the output ports that were ever unknown (X or Z). The cocotb cases (tests/cocotb/logic_cases.py) then run the whole top with the loop model (model.loop.Loop) as its plant. ref_clk and div_clk are driven from the model's edge times. At each div edge the plant takes band, hold, cp_enable and pd from the logic, steps the model by one divider cycle of the ratio that p gives, and schedules the next div edge. The plant is the committed typical plant when it exists and the hand-written design-value plant of the tests otherwise, and the bench prints which one it used.

Each case checks its own expectations. The output range rule holds the model's output frequency, averaged over the last 64 reference cycles, to 1194.6 to 1200 MHz with 0.6 MHz of margin whenever out_enable is high. The average is needed because the modulator's quantization moves single cycles by about 1 MHz at the output (1193.2 to 1200.9 MHz in spread lock). A case that fails stays in the bench and is listed, with its reason, in tests/cases/logic_misses.txt, and a listed miss does not count as a failure.

| case | plant and stimulus | expectations | result |
|---|---|---|---|
| lock_integer | integer mode | lock within 40 us, band within half a step and one count of the target, range rule | lock at 24.7 us, band 14 |
| lock_fractional | fractional mode at 90 MHz | as above | lock at 27.0 us, band 14 |
| lock_spread | spread mode, one whole triangle | as above, output spans 90 % of the spread | lock at 24.6 us, 1194.39 to 1199.85 MHz |
| cal_unreachable | every band 500 MHz fast | cal_fail within 40 us at code 0 or 31, never lock or output | cal_fail at 18.9 us |
| dead_pump | no pump current, kept band 5 MHz fast | never lock or output, cal_fail within 100 us | cal_fail at 81.3 us |
| railed_0p3 | band flat 0.3 % fast after lock | lock and output drop within 10 windows, sticky bit, irq | 170 cycles |
| railed_0p5 | band flat 0.5 % slow after lock | as above | 103 cycles |
| slip_427k | div 427 kHz fast against ref | as above | 120 cycles |
| mode_write_locked | spread lock, writes of fractional mode and word, integer and back | refused with pslverr and flagged, integer and spread accepted, lock held, range rule | listed miss: the 64-cycle mean reaches 1200.871 MHz for 21 enabled cycles |
| reference_change | spread lock, reference 100 to 90 MHz | range rule, lock drops, no output after the drop, cal_fail | drop after 7 cycles, cal_fail |
| reference_change_fractional | bank 5 % fast, fractional lock, reference 90 to 100 MHz | as above | drop after 9 cycles, cal_fail |
| loss_recovery | VCO 5 % fast for 1 us after 2048 cycles of lock | drop within 10 windows, sticky bit clears on a written one, relock within 40 us within one code | drop after 15 cycles, relock 23.7 us later at band 15 |
| slip_late | one swallowed div edge | drop within 2 windows, stored difference moves by -1 | 3 cycles, -1 |
| slip_early | one extra div edge | drop within 2 windows, stored difference moves by +1 | 2 cycles, +1 |
| registers | powered down | reset values, accepted and refused writes, read-back, irq and its clearing | met |

The results column comes from CI run AD (commit 20db4e8), before the controls were registered and the search judged each count a cycle later. In CI run AG (commit 91a48a5) every case passed again, and because the bench prints no lock times, the column was not measured again. In CI run AD (on model/typical.json from the blocks bench of the final divider) the logic bench printed failures = 0, cases = 15 and reset_unknown_outputs = 0, and mode_write_locked, listed as a miss on the plant of commit a835db4, passed, so it is no longer listed. On that older plant the mean output after the mode writes had overshot the range's upper margin of 1200.6 MHz by 0.27 MHz for 21 enabled cycles, and the cause was not traced.

After an abrupt change the output itself leaves the range before any detector at the reference rate can see it. In reference_change 3 enabled cycles had their own output outside the range before the gate closed, and in loss_recovery 14. The range rule of loss_recovery leaves out the cycles from the disturbance to the drop, which its own drop check covers.

Two variants of the RTL were run once on single cases. With the lock windows started at once instead of at a zero crossing, dead_pump declared lock 4.3 us after the hold was released, lost it, declared it again and then set cal_fail. Without the band guard, reference_change_fractional relocked at 2667 MHz with the output enabled. The bench does not model metastability, and no gate-level simulation or formal clock-domain check was run.
