.subckt chargepump up upb dn dnb enable hold vhold nbias pbias out vdd vss

* reference, 2/15 of vdd
xrd1 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=206.8 $ 208 kohm with its head
xrd2 vref vss vss sky130_fd_pr__res_high_po_0p35 l=31 $ 32 kohm, the lengths give exactly 2/15 at 7.5 uA

* v-to-i converter
xa1 oa vref ta vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ standard vt lifts the tail so the output reaches the pass gate
xa2 gate rrep ta vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ input pair
xa3 oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
xa4 gate oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
xa5 ta pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 10 uA tail from pbias
xvi pref gate rrep vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ lvt pass device, 25 uA with headroom to spare
xr1 rrep r1a vss sky130_fd_pr__res_high_po_0p35 l=2.25 $ replica of R1, unit 1
xr2 r1a r1b vss sky130_fd_pr__res_high_po_0p35 l=2.25 $ replica of R1, unit 2
xr3 r1b vss vss sky130_fd_pr__res_high_po_0p35 l=2.25 $ replica of R1, unit 3
xen pcas enable pref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ enable low breaks the reference current, which leaves under 6 nA on out

* pmos reference
xpr pc pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 as=23.2 ad=23.2 ps=160.58 pd=160.58 $ 25 uA reference, long and wide so that random mismatch stays near 1 %
xprc pb pcas pc vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58 $ cascode, low-voltage bias from the 0.2 V offset
xrbp pb pcas vss sky130_fd_pr__res_high_po_0p35 l=7 $ 0.2 V cascode offset

* nmos reference
xpn nc1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 as=23.2 ad=23.2 ps=160.58 pd=160.58 $ copies 25 uA to the nmos side, same size as xpr
xpnc ncas pcas nc1 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58 $ cascode
xrbn ncas nb vss sky130_fd_pr__res_high_po_0p35 l=7 $ 0.2 V cascode offset
xnrc nb ncas nc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ cascode
xnr nc nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 25 uA reference, 40 um2 because its mismatch dominates up against down

* up source and steering
xus us pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 m=5 as=23.2 ad=23.2 ps=160.58 pd=160.58 $ 5 x xpr, 125 uA up current for a 1 MHz crossover on the charge that reaches the filter
xuc ut pcas us vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 m=5 as=23.2 ad=23.2 ps=160.58 pd=160.58 $ cascode
xusw out upb ut vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ lvt so it conducts with ut near 0.5 V, no wider because its channel charge lands on out
xusd dump up ut vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ steers into the dump node when up is low, matches xusw

* down source and steering
xdsw out dn dt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lvt so it conducts with dt near 1.2 V
xdsd dump dnb dt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ steers from the dump node when dn is low
xdc dt ncas ds vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ cascode
xds ds nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 5 x xnr, 125 uA down current

* dump buffer, complementary input follower
xb1 ob1 out tb1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ nmos pair covers the upper window
xb2 dump dump tb1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ nmos pair covers the upper window
xb3 ob1 ob1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror load
xb4 dump ob1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror load
xb5 tb1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 20 uA tail
xb6 ob2 out tb2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ pmos pair covers the lower window
xb7 dump dump tb2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ pmos pair covers the lower window
xb8 ob2 ob2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
xb9 dump ob2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
xb10 tb2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 20 uA tail
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds the dump node through steering transients

* hold switch
xh out hold vhold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ vhold sits mid-rail, so one nmos passes it at every corner

cw1 out vss 5f $ estimated wiring
cw2 dump vss 3f $ estimated wiring
cw3 pb vdd 3f $ estimated wiring
cw4 nb vss 3f $ estimated wiring

.ends chargepump
