* ----------------------------------------------------------------------------
* cmfb.spice    Common-mode feedback for one differential node
* ----------------------------------------------------------------------------
.subckt cmfb inp inn ref ctl vbn vdd vss

* sense pairs
xm1a dump inp sa vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1b ctl  ref sa vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a dump inn sb vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b ctl  ref sb vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tails, one unit each
xmta sa vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output diode, one unit
* Carries one unit at balance and drives loads of five units.
xmd ctl ctl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy diode
* The sensing devices drain into a copy of the output diode, so both sides of
* each pair sit at the same VDS. With their drains on vdd, DIBL alone left the
* common mode 5 mV below ref, and ota_gm2's Gm moves 1.5% per mV of it.
xmdd dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cmfb
