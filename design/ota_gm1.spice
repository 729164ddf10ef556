* ----------------------------------------------------------------------------
* ota_gm1.spice    Weak-inversion input OTA, cascoded both sides
* ----------------------------------------------------------------------------
.subckt ota_gm1 inp inn outp outn vload vbp vbn vpc vdd vss

* input pair
* No degeneration because +-1 mV is far inside the tanh range, so Gm1 is set by
* the tail current and the slope factor alone.
xm1a xa inp s vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2
xm1b xb inn s vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2

* nfet cascodes
* W/L=40: low density for a small VGS
xmna outp vnc xa vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2
xmnb outn vnc xb vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2

* cascode bias from the common source
* The diode stands on the pair's own source node, so the pair's VDS is the diode's
* VGS less the cascode's and tracks the input common mode at every corner.
* Five W=1 L=8 in series at two units: about 150 times the cascodes' current
* density, which leaves 0.17 to 0.19 V across the pair. L=20 devices here made
* the supply ramp take thousands of 1 ns steps.
xmdc1 vnc  vnc dc1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc2 dc1  vnc dc2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc3 dc2  vnc dc3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc4 dc3  vnc dc4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc5 dc4  vnc s   vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc  vnc  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* tail, 44 units for the pair and two for the cascode diode
* 44 units put Gm1 at 20 Gm2 (gain 40 dB with Gm4 = Gm2/5)
xmt s vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=46

* cascoded loads, 22 units each
* On the bp common-mode control with ota_gm2's loads. A fixed gate left a tail
* imbalance of about 1% that the loop held only as a 3.6 mV common-mode error.
xmla ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=22
xmlb yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=22
xmca outp vpc ya vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32
xmcb outn vpc yb vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32
.ends ota_gm1
