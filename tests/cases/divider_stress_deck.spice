vdd vdd 0 1.8
vmeter vdd vdd_mmd 0
xmmd clk in div vdd_mmd 0 mmd
xload div 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
