.subckt bias pd nbias pbias vhold vdd vss

* beta multiplier core
xmn1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ the core reference diode, 10 uA
xmn2 pbias nref source vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ K = 4 against xmn1 sets the beta-multiplier current
xmp3 nref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copies the pbias diode current into xmn1
xmp4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ the pbias reference diode, 10 uA
xrs source vss vss sky130_fd_pr__res_high_po_0p35 l=8 $ about 9.4 kohm with its heads, sets 10 uA with K = 4

* nbias output
* the mirror gates on nbias (several pF) take a kick from their tails at every start, which the
* 10 uA core diode took several hundred nanoseconds to settle, so nbias has its own diode at ten times the current
xmo1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ ten times xmp3, 100 uA
xmo2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=10 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ ten times xmn1 at its current density, so nbias sits at nref with a tenth of its impedance

* start-up
xms1 start pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long weak pull-up, about 1 uA, off in power-down
xms2 start nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nref mirror sinks 10 uA, overpowers xms1 once running
xms3 pbias start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ kick into pbias, small to keep its leakage low

* power-down
xmi1 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
xmi2 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum inverter
xmd1 nref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clamps nref low in power-down
xmd4 nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clamps nbias low in power-down
xmd2 pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clamps pbias high in power-down
xmd3 start pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ keeps the start-up node low in power-down

* bias line decoupling
xcn nref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, filters the core reference
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, referred to vdd so pbias tracks the supply

* vhold divider
xmh top pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ about 150 ohm on, taken into the divider ratio
xrh1 top vhold vss sky130_fd_pr__res_high_po_0p35 l=22.78 $ upper leg, 23.8 kohm, low so that 95 pF of filter settles on vhold in about 1 us
xrh2 vhold vss vss sky130_fd_pr__res_high_po_0p35 l=20.65 $ lower leg, 21.6 kohm, 0.85 V at 1.8 V
xch vhold vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, filters the divider

.ends bias
