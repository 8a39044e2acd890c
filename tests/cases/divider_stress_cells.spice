* divider cells for the stress tests

.subckt cell clk in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn out in foot vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
xf foot clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell

.subckt mmd clk in out vdd vss
x1 clk in mid vdd vss cell
x2 clk mid out vdd vss cell
xc mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends mmd
