* ----------------------------------------------------------------------------
* ota_gm1.spice    Weak-inversion input OTA, cascoded both sides
* ----------------------------------------------------------------------------
.subckt ota_gm1 inp inn outp outn vload vbp vbn vpc vdd vss

* input pair
* No degeneration because +-1 mV is far inside the tanh range, so Gm1 is set by
* the tail current and the slope factor alone.
xm1a xa inp s vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm1b xb inn s vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* nfet cascodes
* W/L=40: low density for a small VGS
xmna outp vnc xa vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnb outn vnc xb vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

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
xmpc_1  vnc  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc_2  vnc  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 42 units: 40 for the pair and two for the cascode diode
* Four stacks of two W=76.65 L=20 devices, each worth 10.5 units of W=7.3, the
* geometry of the ota_gm2 tails and of the unit line that feeds gm4, so Gm1/Gm4
* and Gm1/Gm2 hold at every corner. 40 units give 40 dB at Q = 5 with C1's
* parasitics counted, so Gm1 is set for the gain and not as a multiple of Gm4.
xmt1_1 s     vbn  ts1_1 vss sky130_fd_pr__nfet_01v8 w=76.65 l=20 ad=22.2285 as=22.2285 pd=153.88 ps=153.88
xmt1_2 ts1_1 vbn  vss   vss sky130_fd_pr__nfet_01v8 w=76.65 l=20 ad=22.2285 as=22.2285 pd=153.88 ps=153.88
xmt2_1 s     vbn  ts2_1 vss sky130_fd_pr__nfet_01v8 w=76.65 l=20 ad=22.2285 as=22.2285 pd=153.88 ps=153.88
xmt2_2 ts2_1 vbn  vss   vss sky130_fd_pr__nfet_01v8 w=76.65 l=20 ad=22.2285 as=22.2285 pd=153.88 ps=153.88
xmt3_1 s     vbn  ts3_1 vss sky130_fd_pr__nfet_01v8 w=76.65 l=20 ad=22.2285 as=22.2285 pd=153.88 ps=153.88
xmt3_2 ts3_1 vbn  vss   vss sky130_fd_pr__nfet_01v8 w=76.65 l=20 ad=22.2285 as=22.2285 pd=153.88 ps=153.88
xmt4_1 s     vbn  ts4_1 vss sky130_fd_pr__nfet_01v8 w=76.65 l=20 ad=22.2285 as=22.2285 pd=153.88 ps=153.88
xmt4_2 ts4_1 vbn  vss   vss sky130_fd_pr__nfet_01v8 w=76.65 l=20 ad=22.2285 as=22.2285 pd=153.88 ps=153.88

* cascoded loads, 20 units each
* On the bp common-mode control with ota_gm2's loads. A fixed gate left a tail
* imbalance of about 1% that the loop held only as a 3.6 mV common-mode error.
xmla_1 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_2 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_3 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_4 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_5 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_6 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_7 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_8 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_9 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_10 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_11 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_12 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_13 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_14 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_15 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_16 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_17 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_18 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_19 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_20 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_1 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_2 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_3 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_4 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_5 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_6 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_7 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_8 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_9 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_10 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_11 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_12 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_13 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_14 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_15 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_16 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_17 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_18 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_19 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_20 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet cascodes, one device each
* The loads set the current, so one wide device only moves the cascode's VSG.
xmca outp vpc ya vdd sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmcb outn vpc yb vdd sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
.ends ota_gm1
