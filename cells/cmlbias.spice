.subckt cmlbias pd pbias cbias vdd vss

* reference, 0.2 of vdd
xrd1 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=154.5 $ 155 kohm with its heads
xrd2 vref vss vss sky130_fd_pr__res_high_po_0p35 l=38.7 $ 39 kohm, 0.2 vdd across three load bars gives 10.7 uA a unit at the slow corner

* v-to-i converter
xa1 oa vref ta vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ input pair, as the pump's converter
xa2 gate rrep ta vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xa1
xa3 oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
xa4 gate oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
xa5 ta pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 10 uA tail from pbias
xcc gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF keeps the converter's own pole dominant
xvi pm gate rrep vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ lvt pass device, 51 to 74 uA over the corners with headroom to spare

* load replica, three bars of the cml loads in series
xr1 rrep r1 vss sky130_fd_pr__res_high_po_0p35 l=1 $ one bar of a cml load
xr2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1
xr3 r2 vss vss sky130_fd_pr__res_high_po_0p35 l=1 $ as xr1

* output, twice the replica current into the cbias diode
xpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ replica current diode, wide so that the pass device keeps its headroom at the slow corner
xpo cbias pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ twice xpm
xno cbias cbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=10 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ ten units of the cml tails, at nbias's density so their ratios stay
xcb cbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF takes the tails' kicks

* power-down
xdg gate pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clamps the pass gate low in power-down
xdb cbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clamps cbias low in power-down

cw1 cbias vss 5f $ estimated wiring to the divider and the buffer
cw2 rrep vss 3f $ estimated wiring

.ends cmlbias
