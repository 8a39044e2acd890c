.subckt tspc2 inp inn out vdd vss

* ac-coupled self-biased inverters
xc1 inp gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, seven times the inverter gate so most of the swing arrives
xc2 inn gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as xc1, keeps the buffer outputs equally loaded
xr1 sp gp vss sky130_fd_pr__res_high_po_0p35 l=23 $ about 24 kohm, holds the gate at the trip point, high-pass corner near 120 MHz
xr2 sn gn vss sky130_fd_pr__res_high_po_0p35 l=23 $ as xr1
xm1 sp gp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, about 45 uA of crowbar current at the trip point
xm2 sp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice xm1 to centre the trip point
xm3 sn gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xm1, dummy load for inn
xm4 sn gn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xm2, dummy load for inn

* clock driver
xm5 clk sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the four clocked gates of the flip-flop
xm6 clk sp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ three times xm5, lengthens the clock high phase in which the flip-flop evaluates

* divide by two, d = qb
xm7 da qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ first stage, precharges x while clk is low
xm8 dx clk da vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ as xm7
xm9 dx qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ first stage pull-down
xm10 dy clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ second stage precharge
xm11 dy dx db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ second stage evaluate, 2.7 GHz at the slow corner with margin
xm12 db clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xm11
xm13 qb dy vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ third stage pull-up
xm14 qb clk dc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ third stage pull-down
xm15 dc dy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xm14

* output
xm16 out qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low trip point offsets the slow rise of qb, 51 % duty
xm17 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ as xm16

* wiring
cw1 clk vss 2f $ estimated wiring

.ends tspc2
