.subckt pfd ref div enable up upb dn dnb vdd vss

* ra, rb, da and db are dynamic and hold their state for up to one reference period,
* which leakage allows at the 90 and 100 MHz references but not at a few hundred kHz

* reference half
xra1 ra1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ arms node ra while reset is low
xra2 ra ref ra1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ arms only while ref is low
xra3 ra rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ disarms on reset
xrb1 rb ra vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ restores rb high after reset, wide so the output stages do not lengthen the reset pulse
xrb2 rb ra rb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pair pulls rb low on the ref edge
xrb3 rb1 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pair pulls rb low on the ref edge

* switch drivers
* every steering-switch gate is two stages from its flop and ends in an inverter, so the up and down
* currents start and stop together and each switch pair crosses over cleanly
* the always-on transmission gates stand in for an inverter where the polarity needs an even count
xru1 up1 rb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ same as xdu1
xru2 up1 rb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same as xdu2
xru3 rb vdd upx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ transmission gate, same as xdu3
xru4 rb vss upx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ transmission gate, same as xdu4
xru5 upb up1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ up switch gate, sized so upb meets dn at both edges
xru6 upb up1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ up switch gate
xru7 up upx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ up dump gate, twice xdu7 for the wide pmos pair
xru8 up upx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ up dump gate

* divider half
xda1 da1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xra1
xda2 da div da1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xra2
xda3 da rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ as xra3
xdb1 db da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xrb1
xdb2 db da db1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xrb2
xdb3 db1 div vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xrb3
xdu1 dn1 db vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ same as xru1, so db loads as rb does
xdu2 dn1 db vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same as xru2
xdu3 db vdd dnx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ transmission gate, same as xru3
xdu4 db vss dnx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ transmission gate, same as xru4
xdu5 dnb dn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ down dump gate, the nmos pair is small
xdu6 dnb dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ down dump gate
xdu7 dn dnx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ down switch gate
xdu8 dn dnx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ down switch gate

* reset, also held while enable is low
* a disabled pfd keeps both flops cleared, so the first edge after enable is paired with the next edge of the other input
xe1 enb enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter, enable is static in operation
xe2 enb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum inverter
xn1 rstb up1 n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand of up1 and dn1, taken one stage from the flops to keep the reset delay
xn2 n1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand of up1 and dn1
xn5 rstb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ forces reset while disabled, kept small to add little load on rstb
xn3 rstb up1 p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nand of up1 and dn1
xn4 rstb dn1 p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nand of up1 and dn1
xn6 p1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series enable device, twice the nand pmos so the reset release is not slowed
xi1 rst rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives four reset gates
xi2 rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ fast rising edge, it sets most of the reset delay

cw1 rst vss 4f $ estimated wiring

.ends pfd
