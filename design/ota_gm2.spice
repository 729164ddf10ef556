* ----------------------------------------------------------------------------
* ota_gm2.spice    Linearized weak-inversion OTA, gm2 and gm3
* ----------------------------------------------------------------------------
.subckt ota_gm2 inp inn outp outn vload vbn vpc vcm vdd vss

* input pair
* W=8 L=20: 0.24% of Gm in threshold mismatch, because a pair offset moves the
* degeneration's VGS like an input common-mode shift
xm1a outp inp sa vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b outn inn sb vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* degeneration, split at the midpoint
* Each half runs at a nonzero VDS at balance because the midpoint sink pulls its
* own current through both. A single device across sa-sb sits at VDS = 0, where
* the model's Gm has a cusp that AC and the oscillating replica see differently.
* Two L=20 devices in series per half, since the kit has no longer nfet. W=5.3
* sets Gm to 0.3095 uS at 85 nA and keeps it within 0.3% over +-90 mV at tt.
* Their channel capacitance advances the phase of Gm by 10 mrad at 8 kHz, which lowers the
* filter's Q by 9% against the W=1.4 L=8 cell.
xmra1 sa  vcm ra  vss sky130_fd_pr__nfet_01v8 w=5.3 l=20 ad=1.537 as=1.537 pd=11.18 ps=11.18
xmra2 ra  vcm m   vss sky130_fd_pr__nfet_01v8 w=5.3 l=20 ad=1.537 as=1.537 pd=11.18 ps=11.18
xmrb1 sb  vcm rb  vss sky130_fd_pr__nfet_01v8 w=5.3 l=20 ad=1.537 as=1.537 pd=11.18 ps=11.18
xmrb2 rb  vcm m   vss sky130_fd_pr__nfet_01v8 w=5.3 l=20 ad=1.537 as=1.537 pd=11.18 ps=11.18

* tails, three units per side and four at the midpoint
* Each is a stack of two L=20 devices, 18 times the area of the W=2 L=8 units
* it replaces. Widths are set at the operating point against gmc_bias's W=2 L=8
* diode (21.3 um for three units, 28.35 um for four), because the kit's current
* density changes with device size.
xmta1 sa  vbn ta  vss sky130_fd_pr__nfet_01v8 w=21.3 l=20 ad=6.177 as=6.177 pd=43.18 ps=43.18
xmta2 ta  vbn vss vss sky130_fd_pr__nfet_01v8 w=21.3 l=20 ad=6.177 as=6.177 pd=43.18 ps=43.18
xmtb1 sb  vbn tb  vss sky130_fd_pr__nfet_01v8 w=21.3 l=20 ad=6.177 as=6.177 pd=43.18 ps=43.18
xmtb2 tb  vbn vss vss sky130_fd_pr__nfet_01v8 w=21.3 l=20 ad=6.177 as=6.177 pd=43.18 ps=43.18
xmtm1 m   vbn tm  vss sky130_fd_pr__nfet_01v8 w=28.35 l=20 ad=8.222 as=8.222 pd=57.28 ps=57.28
xmtm2 tm  vbn vss vss sky130_fd_pr__nfet_01v8 w=28.35 l=20 ad=8.222 as=8.222 pd=57.28 ps=57.28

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
