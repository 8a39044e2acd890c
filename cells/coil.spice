.subckt coil a b ct vdd vss

* series branch
l1 a half1 1n $ half of the 2 nH differential coil, which leaves 2.2 pF of differential tank capacitance at 2.4 GHz
r1 half1 ct 1.39 $ with r2, sets series Q 10.8 at 2.4 GHz
l2 ct half2 1n $ other half
r2 half2 b 1.39 $ as r1

* substrate
c1 a sub1 60f $ oxide capacitance under each half
rs1 sub1 vss 800 $ substrate loss, brings the whole coil to Q 10 at 2.4 GHz
c2 b sub2 60f $ as c1
rs2 sub2 vss 800 $ as rs1

.ends coil
