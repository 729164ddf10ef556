* ----------------------------------------------------------------------------
* ota_gm2.spice    Linearized weak-inversion OTA, gm2 and gm3
* ----------------------------------------------------------------------------
.subckt ota_gm2 inp inn outp outn vload vbn vpc vcm vdd vss

* input pair
* L=8: weak inversion at 100 nA per side
xm1a outp inp sa vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b outn inn sb vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration, split at the midpoint
* Each half runs at a nonzero VDS at balance because the midpoint sink pulls its
* own current through both. A single device across sa-sb sits at VDS = 0, where
* the model's Gm has a cusp that AC and the oscillating replica see differently.
* W=1.4: flattest Gm over +-100 mV at tt
xmra sa vcm m vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmrb sb vcm m vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.406 as=0.406 pd=3.38 ps=3.38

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
.ends ota_gm2
