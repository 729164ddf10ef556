* ----------------------------------------------------------------------------
* gmc_bias.spice    Bias distribution of one resonator
* ----------------------------------------------------------------------------
.subckt gmc_bias ibin vbn vbn4 vbp vbp4 vpc vcm vdd vss

* tail diode
* ibin from the trim mirror's pfet outputs runs straight into the diode whose
* VGS every ota_gm2 tail copies, so no mirror of its own sits between them.
* Four L=20 devices in series (3970 um2) hold vbn within 0.053 mV (1 sigma).
* W=49.6 gives vbn = 0.5007 V at 85 nA, as the former pfet mirror and W=2 L=8
* diode did, so every other vbn branch keeps its current.
xmd1 vbn  vbn vd1 vss sky130_fd_pr__nfet_01v8 w=49.6 l=20 ad=14.38 as=14.38 pd=99.78 ps=99.78
xmd2 vd1  vbn vd2 vss sky130_fd_pr__nfet_01v8 w=49.6 l=20 ad=14.38 as=14.38 pd=99.78 ps=99.78
xmd3 vd2  vbn vd3 vss sky130_fd_pr__nfet_01v8 w=49.6 l=20 ad=14.38 as=14.38 pd=99.78 ps=99.78
xmd4 vd3  vbn vss vss sky130_fd_pr__nfet_01v8 w=49.6 l=20 ad=14.38 as=14.38 pd=99.78 ps=99.78

* ibin and vbn are one node in effect. The pass device keeps them two pins.
xmpass ibin vdd vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load unit line
* Every copy of vbn is a stack of two W=7.3 L=20 devices, the geometry of the
* ota_gm2 tails, so the copies keep their ratio to Gm2 at every corner. A W=2 L=8
* unit lies in another bin of the kit's models, and Q moved from 4.8 at ss_cold
* to 3.8 at ff_hot with it.
xmn41 vbp   vbn  n4_1  vss sky130_fd_pr__nfet_01v8 w=7.3 l=20 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmn42 n4_1  vbn  vss   vss sky130_fd_pr__nfet_01v8 w=7.3 l=20 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmp4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sixth-unit lines for gm4
* One unit into six parallel diode units, so each gm4 tail unit carries exactly
* a sixth of a unit. vbp4 only sets the load gates, so it takes its sixth of a
* unit from one more vbn4 unit into a single pfet diode unit. That feeder sits
* at a higher drain voltage than the tails, so the loads carry 3.5% more than
* the tails and the bp common-mode loop takes up the 1.8 nA.
xmp6   vbn4 vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6_1 vbn4 vbn4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6_2 vbn4 vbn4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6_3 vbn4 vbn4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6_4 vbn4 vbn4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6_5 vbn4 vbn4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6_6 vbn4 vbn4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn5   vbp4 vbn4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5   vbp4 vbp4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode reference
* Two nfet diodes, so vcm follows the nfet threshold and the tails keep headroom.
xmp2 vcm  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2_1 vcm  vcm  cmd vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2_2 vcm  vcm  cmd vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2_3 vcm  vcm  cmd vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2_4 vcm  vcm  cmd vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 cmd  cmd  vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet cascode reference
* A pfet diode at 30 to 60 times the cascodes' current density, so every pfet
* load keeps 0.1 V or more across it and tracks the pfet threshold. Gates tied at
* the bottom make the four devices one long diode.
xmn71 vpc   vbn  n7_1  vss sky130_fd_pr__nfet_01v8 w=7.3 l=20 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmn72 n7_1  vbn  vss   vss sky130_fd_pr__nfet_01v8 w=7.3 l=20 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmp7 pc1  vpc  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp8 pc2  vpc  pc1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp9 pc3  vpc  pc2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp10 vpc vpc  pc3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gmc_bias
