* ----------------------------------------------------------------------------
* ota_gm4.spice    Linearized weak-inversion OTA, bandpass damping
* ----------------------------------------------------------------------------
.subckt ota_gm4 inp inn outp outn vload vbn vpc vcm vdd vss

* The pair and degeneration are the ota_gm2 devices with five in series, and the
* tails and loads are its units on five-unit bias lines. Every device that sets
* Gm then runs at the ota_gm2 current density, so Gm4 = Gm2/5 at every corner.

* input pair, five in series per side
xm1a1  outp inp  ia1  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a2  ia1  inp  ia2  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a3  ia2  inp  ia3  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a4  ia3  inp  ia4  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a5  ia4  inp  sa   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b1  outn inn  ib1  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b2  ib1  inn  ib2  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b3  ib2  inn  ib3  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b4  ib3  inn  ib4  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b5  ib4  inn  sb   vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration, split at the midpoint, five in series per half
xmra1  sa   vcm  ra1  vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmra2  ra1  vcm  ra2  vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmra3  ra2  vcm  ra3  vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmra4  ra3  vcm  ra4  vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmra5  ra4  vcm  m    vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmrb1  sb   vcm  rb1  vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmrb2  rb1  vcm  rb2  vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmrb3  rb2  vcm  rb3  vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmrb4  rb3  vcm  rb4  vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmrb5  rb4  vcm  m    vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.406 as=0.406 pd=3.38 ps=3.38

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
