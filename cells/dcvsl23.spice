.subckt dcvsl23 clk clkb modin p out outb modout vdd vss

* prescaler master, evaluates while clk is low, d = not (out or swallow)
xp1a q1p q1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ cross-coupled load, narrow so any pull-down branch overpowers it
xp1b q1n q1p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xp1a
xn1a q1n outb m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair sets q1 only when out and swallow are both low
xn1b m1 q4n x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xn1a
xn1c q1p out x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parallel pair clears q1 on out or swallow
xn1d q1p q4p x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xn1c
xf1 x1 clkb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ clock foot, one a latch so that no charge is shared between latches while the clock is low

* mod latch, evaluates while clk is low, set by modin and out, cleared by outb
xp3a modout q3n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xp1a
xp3b q3n modout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xp1a
xn3a q3n modin m3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, set side
xn3b m3 out x3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xn3a
xn3c modout outb x3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clear side, needs no modin complement because the latch was cleared while out was low
xf3 x3 clkb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as xf1

* prescaler slave, evaluates while clk is high, gives out
xp2a out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ wider than the other loads, out drives the next cell and the output inverter
xp2b outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xp2a
xn2a outb q1p x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ plain data pair, twice a branch to overpower the wider loads
xn2b out q1n x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xn2a
xf2 x2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as xf1

* swallow latch, evaluates while clk is high, set by mod and p, cleared by mod low
xp4a q4p q4n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xp1a
xp4b q4n q4p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xp1a
xn4a q4n modout m4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, set side
xn4b m4 p x4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xn4a, p needs no complement for the same reason as xn3c
xn4c q4p q3n x4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clear side
xf4 x4 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as xf1

* wiring
cw1 out vss 2f $ estimated wiring
cw2 outb vss 2f $ estimated wiring
cw3 modout vss 2f $ estimated wiring

.ends dcvsl23
