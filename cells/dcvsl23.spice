.subckt dcvsl23 clk clkb modin p out outb modoutp modoutn vdd vss

* prescaler master, evaluates while clk is low, d = not (out or swallow)
xp1a q1p q1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ cross-coupled load, half a branch so any pull-down overpowers it and still lifts the drawn wiring in time
xp1b q1n q1p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as xp1a
xn1a q1n ob m1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ series pair sets q1 only when out and swallow are both low
xn1b m1 q4n x1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as xn1a
xn1c q1p o x1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ parallel pair clears q1 on out or swallow
xn1d q1p q4p x1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as xn1c
xf1 x1 clkb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ clock foot, one a latch so that no charge is shared between latches while the clock is low
xk1a q1p q1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ low-side keeper, holds the low output at vss against coupled kicks and stays weaker than the pull-down tree
xk1b q1n q1p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xk1a
xa1 x1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the foot's drain while the foot is off, long so the held latch stays above the tree's pull

* mod latch, evaluates while clk is low, set by modin and out, cleared by outb
xp3a mo q3n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ twice xp1a, so that mo rises soon after a set and the modulus stays clear of the capture edges of the cell before, while the clear pair still overpowers it
xp3b q3n mo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as xp1a
xn3a q3n modin m3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ series pair, set side
xn3b m3 o x3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as xn3a
xn3c mo ob x3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ clear side, twice a branch so that it overpowers xp3a, and needs no modin complement because the latch was cleared while out was low
xf3 x3 clkb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ as xn3c
xk3a mo q3n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xk1a
xk3b q3n mo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xk1a
xa3 x3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xa1

* prescaler slave, evaluates while clk is high, gives out
xp2a o ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ wider than the other loads, for the output inverters and the readers of o
xp2b ob o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xp2a
xn2a ob q1p x2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ plain data pair, twice a branch to overpower the wider loads
xn2b o q1n x2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ as xn2a
xf2 x2 clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ slave foot, as wide as its data pair
xk2a o ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xk1a
xk2b ob o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xk1a
xa2 x2 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xa1

* swallow latch, evaluates while clk is high, set by mod and p, cleared by mod low
xp4a q4p q4n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as xp1a
xp4b q4n q4p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as xp1a
xn4a q4n mo m4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ series pair, set side
xn4b m4 p x4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as xn4a, p needs no complement for the same reason as xn3c
xn4c q4p q3n x4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ clear side
xf4 x4 clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as xf1
xk4a q4p q4n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xk1a
xk4b q4n q4p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xk1a
xa4 x4 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xa1

* output inverters
* every net that leaves the cell carries 25 to 35 fF of drawn wiring, so the latches drive only
* their own readers and these inverters drive the wires
xpo out ob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 35 fF within 60 ps at the slow corner, and wide enough to hold out at vdd while its complement rises
xno out ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xpo
xpob outb o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xpo
xnob outb o vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xpo

* modulus outputs
* taken from mo, whose pull-down clears the latch a gate delay after the clock, because a clear
* through q3n waits on its pmos load
* the pair drives the mod latch of the cell before with no shifter between
xpmn modoutn mo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ raises modoutn, the cml latch's dominant input, fast on the clear
xnmn modoutn mo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half of xpmn, the set edge follows mo's slower rise anyway
xpmp modoutp modoutn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ complement for the cml pair and the cmos modin of the cell before
xnmp modoutp modoutn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xnmn

.ends dcvsl23
