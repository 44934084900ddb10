* bond wires and pads between the board's supply and the ip
.subckt dalsine_package VDD GND VDD_IP VSS_IP

* the ip's own current goes out through the vdd wire and back through the vss wire, so the two
* wires form one 2 nh loop around the decoupling; the output current comes from the board's vdd
* through the terminations and returns through the vss wire alone, 4 ma more than the vdd wire
lvdd VDD VDDW 1n
rvdd VDDW VDD_IP 0.1
lvss GND VSSW 1n
rvss VSSW VSS_IP 0.1

* pads, to the board's ground
cvdd VDD_IP GND 1p
cvss VSS_IP GND 1p

.ends dalsine_package
