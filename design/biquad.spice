* ----------------------------------------------------------------------------
* biquad.spice    Filter periphery around the core's filter nodes
* ----------------------------------------------------------------------------
.subckt biquad inp inn outp outn ibf lpp lpn ctlbp ctlbpo ctllp vbn vpc vcm vdd vss

* bias
xbias ibf vbn vbn4 vbp vbp4 vpc vcm vdd vss gmc_bias

* input and damping
* gm1 outputs are swapped so outp is in phase with inp at resonance
xgm1 inp inn outn outp ctlbpo vbp vbn vpc vdd vss ota_gm1
xgm4 outp outn outp outn vbp4 vbn4 vpc vcm vdd vss ota_gm4

* common-mode loops
xcmbp outp outn vcm ctlbp vbn vdd vss cmfb
xcmlp lpp lpn vcm ctllp vbn vdd vss cmfb

* extra phase advance on the bp control line
* ctlbp drives gm1's 40 load units besides ota_gm2's 10, five times the gate
* area on any other control line, so its pole lies far below theirs. 0.3 pF
* more from each output, half the cell's own, carries the crossover onto the
* capacitive path (doc/failures/cmfb-bp-control-line.md). Each bp node then
* carries 0.3 pF more in the differential mode, which the replica matches.
xcfap outp ctlbp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcfan outn ctlbp sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* wire loads, estimated
cwop outp vss 20f
cwon outn vss 20f
cwlp lpp  vss 15f
cwln lpn  vss 15f
cwcb ctlbp vss 10f
cwcl ctllp vss 10f
cwbn vbn  vss 10f
cwb4 vbn4 vss 10f
cwbp vbp  vss 10f
cwp4 vbp4 vss 10f
cwpc vpc  vss 10f
cwcm vcm  vss 10f
.ends biquad
