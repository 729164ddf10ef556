* ----------------------------------------------------------------------------
* replica.spice    Replica oscillator periphery around the core
* ----------------------------------------------------------------------------
.subckt replica rbp_p rbp_n ibr rlp_p rlp_n ctlbp ctllp vbn vpc vcm vdd vss

* bias
xbias ibr vbn vbn4 vbp vbp4 vpc vcm vdd vss gmc_bias

* nonlinear conductance
* gm4 copy as the linear half, cross-coupled pair as the negative half
xgm4 rbp_p rbp_n rbp_p rbp_n vbp4 vbn4 vpc vcm vdd vss ota_gm4
xngl rbp_p rbp_n rbp_n rbp_p vbn vdd vss ngl_pair

* common-mode loops
xcmbp rbp_p rbp_n vcm ctlbp vbn vdd vss cmfb
xcmlp rlp_p rlp_n vcm ctllp vbn vdd vss cmfb

* partner of the filter's extra bp phase advance
* Two equal caps across rbp, one each way round, load each node with four
* times one cap in the differential mode and leave the common mode alone, so
* the replica's bp loop is unchanged. With the kit's 0.15 um edge term,
* 4 (5.925 + 0.15)^2 = (12 + 0.15)^2, so they match the filter's 12 um caps
* at every capacitor corner.
xcdp rbp_p rbp_n sky130_fd_pr__cap_mim_m3_1 w=5.925 l=5.925
xcdn rbp_n rbp_p sky130_fd_pr__cap_mim_m3_1 w=5.925 l=5.925

* start-up kick
* Deliberate asymmetry: xkick couples the supply ramp into rbp_p only and leaves a
* differential step that starts the oscillation. Remove it and the replica stays quiet.
* xkickn puts the same capacitance on rbp_n to vss, so the two sides stay equal.
xkick  rbp_p vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkickn rbp_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire loads, estimated
cwbp rbp_p vss 20f
cwbn rbp_n vss 20f
cwlp rlp_p vss 15f
cwln rlp_n vss 15f
cwcb ctlbp vss 10f
cwcl ctllp vss 10f
cwvb vbn  vss 10f
cwb4 vbn4 vss 10f
cwbq vbp  vss 10f
cwp4 vbp4 vss 10f
cwpc vpc  vss 10f
cwcm vcm  vss 10f
.ends replica
