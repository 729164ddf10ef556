* ----------------------------------------------------------------------------
* cmfb.spice    Common-mode feedback for one differential node
* ----------------------------------------------------------------------------
.subckt cmfb inp inn ref ctl vbn vdd vss

* sense pairs
* W=8 L=20 holds each device to 0.27 mV. The pair offsets reach the node common
* mode at half weight, and ota_gm2's Gm moves about 0.6% per mV of it.
xm1a dump inp sa vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b ctl  ref sa vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2a dump inn sb vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b ctl  ref sb vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tails, one unit each
* Two L=20 in series. W=7.3 matches the W=2 L=8 unit at vbn (23 nA at tt).
xmta1 sa vbn ta  vss sky130_fd_pr__nfet_01v8 w=7.3 l=20 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmta2 ta vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=20 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmtb1 sb vbn tb  vss sky130_fd_pr__nfet_01v8 w=7.3 l=20 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmtb2 tb vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=20 ad=2.117 as=2.117 pd=15.18 ps=15.18

* sensed-side diode, two half-unit cells
* Each cell is two W=8.8 L=20 pfets in series, half a load unit at the load's
* VSG. The kit's pfet density is far from linear in W, so ratios go by cell count.
xmi1a dump dump i1  vdd sky130_fd_pr__pfet_01v8 w=8.8 l=20 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmi1b i1   dump vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=20 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmi2a dump dump i2  vdd sky130_fd_pr__pfet_01v8 w=8.8 l=20 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmi2b i2   dump vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=20 ad=2.552 as=2.552 pd=18.18 ps=18.18

* half copy into ctl, one cell
* Returning half the sensed side into ctl leaves the ctl diode half a unit and
* raises the loop's DC gain three times, so every current error at ctl (this
* diode, the tails, the OTA loads) reaches the node common mode at a third of
* its former weight.
xmoa ctl dump o1  vdd sky130_fd_pr__pfet_01v8 w=8.8 l=20 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmob o1  dump vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=20 ad=2.552 as=2.552 pd=18.18 ps=18.18

* output diode, half a unit
* One W=3.5 L=20 device keeps the ctl pole fast. A full cell here took the lp
* loops to 29 degrees.
xmd ctl ctl vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58

* phase advance
* 0.6 pF from each input into ctl bypasses the ctl and mirror poles. The
* differential currents cancel at ctl, so each resonator node sees 0.6 pF more,
* equal in filter and replica. Caps on the pair sources did the same, but the
* sources then stood still at f0 and the pairs rectified the replica's swing
* into a common-mode offset.
xcfp inp ctl sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcfn inn ctl sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends cmfb
