# Divider-word logic

The logic that acts during a loop run is synthesisable SystemVerilog in rtl/, clocked by the rising edge of div_clk (the divider output) with an asynchronous active-low reset. It contains the triangle generator, the CIFB modulator and the divider word register. The sequencer, band search, lock detection and register block are not written yet.

| module | file | function |
|---|---|---|
| triangle | rtl/triangle.sv | spread ramp between 131072 and 116916 |
| cifb_modulator | rtl/cifb_modulator.sv | single-bit third-order CIFB modulator with LFSR dither |
| divider_word | rtl/divider_word.sv | mode select and the registered word p = N - 16 |
| lysynth_divctl | rtl/lysynth_divctl.sv | co-simulation top with one input and one output vector |

The co-simulation top takes `controls = {div_clk, rst_n, mode[1:0]}` and gives `word = p[3:0]`, because Verilator's vlnggen reorders scalar ports.

## Modes

| mode | reference | base | modulator input u | N |
|---|---|---|---|---|
| 00 spread | 100 MHz | 23 | triangle output | 23 + 2 v, mean 24.000 to 23.892 |
| 01 fractional | 90 MHz | 26 | 87381 | 26 + 2 v, mean 26.667 |
| 1x integer | 100 MHz | none | modulator held at zero | 24 |

During reset the word gives N = 24. A word computed at a rising edge of div_clk reaches the divider's p pins about 0.9 ns later through the co-simulation bridges and the kit's buf_2 drivers, and sets the length of the divider cycle that the same edge started.

## Modulator

The modulator has unit integrator gains and input coefficients equal to its feedback coefficients. Each integrator adds a_i (u - v), with u = word / 2^18, and the output bit is the sign of the third integrator. The coefficients are integers over 2^12.

| coefficient | target | integer | value |
|---|---|---|---|
| a1 | 0.04347 | 178 | 0.043457 |
| a2 | 0.28654 | 1174 | 0.286621 |
| a3 | 0.7996 | 3275 | 0.799561 |

The noise-transfer poles that these integers give are 0.66992 and 0.76526 +- 0.27668j, at most 0.00052 from 0.6694 and 0.7655 +- 0.27658j.

The states carry 30 fractional bits in 28, 31 and 32 bits, a range of +-0.125, +-1 and +-2. A sweep of 25 words from 0.2 to 0.8, and of steps between them, in the bit-true Python reference reached 0.043, 0.29 and 0.77, so the integrators do not wrap for inputs from 0.2 to 0.8. A zero-mean dither of one state LSB from a 23-bit LFSR (x^23 + x^18 + 1, seed 0x2AAAAA) enters the first integrator, because an undithered single-bit modulator falls into limit cycles at words such as 1/3.

## Triangle

The triangle keeps 6 fractional bits below its 18 output bits and steps by 571/64 LSB each cycle. It starts at 131072 going down when spread mode runs, and parks at 123994 (u = 0.473) otherwise. A step past either end is folded back inside the range, so the mean slope stays exactly 571/64 LSB. The period is 3173 or 3174 cycles, 3173.3 on average, which is 31.51 kHz at 100 MHz.

## Tests

tests/test_rtl.py runs the RTL in Icarus against the bit-true reference in lysynth/logic.py: the mean of N against the word over 8192 cycles, the poles from the RTL's own integers, the triangle's ends, step and period, the word register in every mode, and synthesis for sky130_fd_sc_hd without latches. tests/test_logic_cosim.py runs the same logic in ngspice through d_cosim and checks the word on the analog pins against the reference.
