* ----------------------------------------------------------------------------
* bias.spice    Reference mirror from iref to block biases
* ----------------------------------------------------------------------------

.subckt bias iref ib_cmpv ib_cmpt ib_cp ib_lf ib_fixed ib_taila ib_tailb vdd vss

* ---- Reference diode, 20 nA ------------------------------------------------
* The cascode diode on top sets the output cascode gates, so every output unit
* runs at the diode's own VDS. Without it DIBL made the 1.2 V outputs 14% high.
* L=8: weak inversion, 32 um2 for about 2% match
xdiode1    ref_drain ref_drain vss vss  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode2    ref_drain ref_drain vss vss  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=2 L=1 per 10 nA: deep weak inversion, small VGS
xdiodecas  iref iref ref_drain vss      sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Block biases, 10 nA each ----------------------------------------------
xcmpv      cmpv_drain ref_drain vss vss  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmpvcas   ib_cmpv iref cmpv_drain vss   sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmpt      cmpt_drain ref_drain vss vss  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmptcas   ib_cmpt iref cmpt_drain vss   sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp        cp_drain ref_drain vss vss    sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpcas     ib_cp iref cp_drain vss       sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlf        lf_drain ref_drain vss vss    sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlfcas     ib_lf iref lf_drain vss       sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- V-to-I fixed current, 10 nA -------------------------------------------
* A quarter of the 40 nA that itot keeps with the pair fully off, since the V-to-I
* copies its fold four times into itot.
xfixed     fixed_drain ref_drain vss       vss       sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfixedcas  ib_fixed  iref      fixed_drain vss       sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- V-to-I split tail, 18 nA per side --------------------------------------
* W=3.6: 0.9 of a unit each, so the lock points of every corner sit at 30 to 70%
* of the pair's steering.
* No cascode: the pair's sources sit at 0.2 to 0.6 V over the lock range, close to
* the diode's own VDS.
xtaila1    ib_taila  ref_drain vss       vss       sky130_fd_pr__nfet_01v8 w=3.6 l=8 ad=1.044 as=1.044 pd=7.78 ps=7.78
xtaila2    ib_taila  ref_drain vss       vss       sky130_fd_pr__nfet_01v8 w=3.6 l=8 ad=1.044 as=1.044 pd=7.78 ps=7.78
xtailb1    ib_tailb  ref_drain vss       vss       sky130_fd_pr__nfet_01v8 w=3.6 l=8 ad=1.044 as=1.044 pd=7.78 ps=7.78
xtailb2    ib_tailb  ref_drain vss       vss       sky130_fd_pr__nfet_01v8 w=3.6 l=8 ad=1.044 as=1.044 pd=7.78 ps=7.78

.ends bias
