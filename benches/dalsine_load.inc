* doubly terminated output load, one a pin
.subckt dalsine_load PIN FAR VDD

* pad and near termination
cpad PIN 0 1p
rnear PIN VDD 50

* 50 ohm, 200 ps line as five damped lc sections; the damping sits above 10 ghz
l1 PIN N1 2n
r1 PIN N1 200
c1 N1 VDD 0.8p
l2 N1 N2 2n
r2 N1 N2 200
c2 N2 VDD 0.8p
l3 N2 N3 2n
r3 N2 N3 200
c3 N3 VDD 0.8p
l4 N3 N4 2n
r4 N3 N4 200
c4 N4 VDD 0.8p
l5 N4 FAR 2n
r5 N4 FAR 200
c5 FAR VDD 0.8p

* far termination
rfar FAR VDD 50

.ends dalsine_load
