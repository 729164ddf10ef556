* ----------------------------------------------------------------------------
* ota_gm4.spice    Linearized weak-inversion OTA, bandpass damping
* ----------------------------------------------------------------------------
.subckt ota_gm4 inp inn outp outn vload vbn vpc vcm vdd vss

* Tails and loads are unit devices on sixth-unit bias lines, so every device
* that sets Gm runs at a fixed ratio of the ota_gm2 current density and Gm2/Gm4
* holds over corners. Six pair devices in series at a sixth of the current put
* Q at 5 at tt with the integrators' phase lead and the core's parasitics.

* input pair, six in series per side
xm1a1  outp inp  ia1  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a2  ia1  inp  ia2  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a3  ia2  inp  ia3  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a4  ia3  inp  ia4  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a5  ia4  inp  ia5  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a6  ia5  inp  sa   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b1  outn inn  ib1  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b2  ib1  inn  ib2  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b3  ib2  inn  ib3  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b4  ib3  inn  ib4  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b5  ib4  inn  ib5  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b6  ib5  inn  sb   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration, split at the midpoint, six in series per half
* W=2.5 L=16 rather than W=1.4 L=8, whose narrow-width threshold moved Gm2/Gm4
* and ngl/Gm4 by 14% over the corners. Both now stay within 7%.
xmra1  sa   vcm  ra1  vss sky130_fd_pr__nfet_01v8 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmra2  ra1  vcm  ra2  vss sky130_fd_pr__nfet_01v8 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmra3  ra2  vcm  ra3  vss sky130_fd_pr__nfet_01v8 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmra4  ra3  vcm  ra4  vss sky130_fd_pr__nfet_01v8 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmra5  ra4  vcm  ra5  vss sky130_fd_pr__nfet_01v8 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmra6  ra5  vcm  m    vss sky130_fd_pr__nfet_01v8 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmrb1  sb   vcm  rb1  vss sky130_fd_pr__nfet_01v8 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmrb2  rb1  vcm  rb2  vss sky130_fd_pr__nfet_01v8 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmrb3  rb2  vcm  rb3  vss sky130_fd_pr__nfet_01v8 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmrb4  rb3  vcm  rb4  vss sky130_fd_pr__nfet_01v8 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmrb5  rb4  vcm  rb5  vss sky130_fd_pr__nfet_01v8 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmrb6  rb5  vcm  m    vss sky130_fd_pr__nfet_01v8 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58

* tails, three units per side and four at the midpoint
* Units stay separate devices, each with its own mismatch draw. The kit's current
* density falls with width, so one wide device would change the mirror ratios.
xmta_1 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta_2 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta_3 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb_1 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb_2 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb_3 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtm_1 m  vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtm_2 m  vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtm_3 m  vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtm_4 m  vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascoded loads, five units each
xmla_1 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_2 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_3 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_4 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla_5 ya vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_1 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_2 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_3 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_4 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb_5 yb vload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet cascodes, one device each
* The loads set the current, so one wide device only moves the cascode's VSG.
xmca outp vpc ya vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmcb outn vpc yb vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends ota_gm4
