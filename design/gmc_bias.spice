* ----------------------------------------------------------------------------
* gmc_bias.spice    Bias distribution of one resonator
* ----------------------------------------------------------------------------
.subckt gmc_bias ibin vbn vbn4 vbp vbp4 vpc vcm vdd vss

* input diode, eleven units
* Three of its units set one tail unit, so a unit carries 3/11 of ibin (22 nA at
* 80 nA) and f0 reaches 8 kHz near 85 nA at tt.
xmp0 ibin ibin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=11

* tail unit line
xmp1 vbn ibin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xmn1 vbn vbn  vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load unit line
xmn4 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fifth-unit lines for gm4
* One unit of current into five parallel units, so gm4 devices copy the
* gm2 density divided by five exactly.
xmn5 vbp4 vbn  vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5 vbp4 vbp4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5
xmp6 vbn4 vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6 vbn4 vbn4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5

* common-mode reference
* Two nfet diodes, so vcm follows the nfet threshold and the tails keep headroom.
xmp2 vcm  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 vcm  vcm  cmd vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xmn3 cmd  cmd  vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet cascode reference
* A pfet diode at 30 to 60 times the cascodes' current density, so every pfet
* load keeps 0.1 V or more across it and tracks the pfet threshold. Gates tied at
* the bottom make the four devices one long diode.
xmn7 vpc  vbn  vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp7 pc1  vpc  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp8 pc2  vpc  pc1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp9 pc3  vpc  pc2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp10 vpc vpc  pc3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gmc_bias
