* ----------------------------------------------------------------------------
* ngl_pair.spice    Cross-coupled half of the nonlinear conductance
* ----------------------------------------------------------------------------
.subckt ngl_pair inp inn outp outn vbn vdd vss

* plain pair, gm4 input devices
xm1a outp inp s vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b outn inn s vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, half a unit
* Sets the small-signal negative conductance near 1.3 times Gm4. Four W=7.3 L=20
* in series, the geometry of the ota_gm2 tails at twice the length.
xmt1 s     vbn  t1    vss sky130_fd_pr__nfet_01v8 w=7.3 l=20 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmt2 t1    vbn  t2    vss sky130_fd_pr__nfet_01v8 w=7.3 l=20 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmt3 t2    vbn  t3    vss sky130_fd_pr__nfet_01v8 w=7.3 l=20 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmt4 t3    vbn  vss   vss sky130_fd_pr__nfet_01v8 w=7.3 l=20 ad=2.117 as=2.117 pd=15.18 ps=15.18

* tail copy and half-current loads
* A copy of the tail feeds a two-unit pfet diode and each load is one unit, so the
* pair's current returns to the bp nodes exactly. Otherwise the bp common-mode
* loop carries it with an offset, and ota_gm2's Gm moves 1.5% per mV of that.
xmc1 d     vbn  tc1   vss sky130_fd_pr__nfet_01v8 w=7.3 l=20 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmc2 tc1   vbn  tc2   vss sky130_fd_pr__nfet_01v8 w=7.3 l=20 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmc3 tc2   vbn  tc3   vss sky130_fd_pr__nfet_01v8 w=7.3 l=20 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmc4 tc3   vbn  vss   vss sky130_fd_pr__nfet_01v8 w=7.3 l=20 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmd_1 d   d   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd_2 d   d   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla outp d  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb outn d  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ngl_pair
