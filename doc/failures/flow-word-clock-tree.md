# Flow: p left the logic after div_clk's clock tree

## Symptom

The word ports missed the divider's window at the slow corner by 0.67 to 0.99 ns: p[3] left its flop 3.44 ns after div against the window's end at 2.45 ns (0.47 ns to the div_clk pin, 1.57 ns of clock tree, 1.17 ns clock-to-output of a flop with a set input, 0.24 ns of output buffer).

## Cause

The word register sat at the leaves of div_clk's tree of about 550 sinks, and its reset value 8 gave p[3] a flop with a set input. With the word register on a pin of its own, the clock tree synthesis still built two levels of clkbuf_16 for its four sinks (0.70 ns), and the flow's port buffering put a clkdlybuf4s15_1 delay cell (0.54 ns) on every output, so p still came 0.01 to 0.06 ns from the window's end.

## Fix

The word register is clocked from its own pin, word_clk, wired to div beside div_clk. p[3] is stored inverted, so every word flop resets to zero. The clock tree synthesis builds trees for ref_clk and div_clk only (CTS_ARGS with -clk_nets), so word_clk stays a net from its pin, and the ports are buffered with buf_4 (BUFFER_PORTS_ARGS). The word paths then met the window with over 0.5 ns to spare at the clock tree (doc/logic.md, Results).
