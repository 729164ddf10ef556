* ----------------------------------------------------------------------------
* ngl_pair.spice    Cross-coupled half of the nonlinear conductance
* ----------------------------------------------------------------------------
.subckt ngl_pair inp inn outp outn vbn vdd vss

* plain pair, gm4 input devices
xm1a outp inp s vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b outn inn s vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 0.43 of a unit
* Sets the small-signal negative conductance near 1.4 Gm4, about 1.13 times the
* replica's losses with its parasitic conductance, for 55 to 70 mV peak. Five
* L=20 devices in series in the bin of the ota_gm2 tails. Each 1% of tail
* current moves the amplitude by about 3 mV.
xmt1  s     vbn  t1    vss sky130_fd_pr__nfet_01v8 w=7.6 l=20 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmt2  t1    vbn  t2    vss sky130_fd_pr__nfet_01v8 w=7.6 l=20 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmt3  t2    vbn  t3    vss sky130_fd_pr__nfet_01v8 w=7.6 l=20 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmt4  t3    vbn  t4    vss sky130_fd_pr__nfet_01v8 w=7.6 l=20 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmt5  t4    vbn  vss   vss sky130_fd_pr__nfet_01v8 w=7.6 l=20 ad=2.204 as=2.204 pd=15.78 ps=15.78

* tail copy and half-current loads
* A copy of the tail feeds a two-unit pfet diode and each load is one unit, so the
* pair's current returns to the bp nodes exactly. Otherwise the bp common-mode
* loop carries it with an offset, and ota_gm2's Gm moves 1.5% per mV of that.
xmc1  d     vbn  tc1   vss sky130_fd_pr__nfet_01v8 w=7.6 l=20 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmc2  tc1   vbn  tc2   vss sky130_fd_pr__nfet_01v8 w=7.6 l=20 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmc3  tc2   vbn  tc3   vss sky130_fd_pr__nfet_01v8 w=7.6 l=20 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmc4  tc3   vbn  tc4   vss sky130_fd_pr__nfet_01v8 w=7.6 l=20 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmc5  tc4   vbn  vss   vss sky130_fd_pr__nfet_01v8 w=7.6 l=20 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmd_1 d   d   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd_2 d   d   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla outp d  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb outn d  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ngl_pair
