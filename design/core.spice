* ----------------------------------------------------------------------------
* core.spice    Filter and replica resonators with their MIM arrays
* ----------------------------------------------------------------------------

* The core is a leaf of its own layout, so it carries its OTA with it.
.include ota_gm2.spice

.subckt core fbpp fbpn flpp flpn fctlbp fctllp fvbn fvpc fvcm
+ rbpp rbpn rlpp rlpn rctlbp rctllp rvbn rvpc rvcm vdd vss

* ============================================================================
* Filter resonator
* ============================================================================

* gm2 into lp, gm3 back into bp with outputs swapped
xfgm2 fbpp fbpn flpp flpn fctllp fvbn fvpc fvcm vdd vss ota_gm2
xfgm3 flpp flpn fbpn fbpp fctlbp fvbn fvpc fvcm vdd vss ota_gm2

* C1, 10 pF per side (the 2 pF load is outside)
xcfbpp1 fbpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcfbpp2 fbpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcfbpp3 fbpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcfbpp4 fbpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcfbpp5 fbpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcfbpn1 fbpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcfbpn2 fbpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcfbpn3 fbpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcfbpn4 fbpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcfbpn5 fbpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* C2, 12 pF per side
xcflpp1 flpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcflpp2 flpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcflpp3 flpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcflpp4 flpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcflpp5 flpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcflpp6 flpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcflpn1 flpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcflpn2 flpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcflpn3 flpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcflpn4 flpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcflpn5 flpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcflpn6 flpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ============================================================================
* Replica resonator
* ============================================================================

xrgm2 rbpp rbpn rlpp rlpn rctllp rvbn rvpc rvcm vdd vss ota_gm2
xrgm3 rlpp rlpn rbpn rbpp rctlbp rvbn rvpc rvcm vdd vss ota_gm2

* C1, 10 pF per side plus one unit in place of the filter's 2 pF load
* The sixth unit is trimmed to 29.8 um, so with the replica's 10 x 10 um kick
* capacitors it totals 2.00 pF like the filter's ideal load.
xcrbpp1 rbpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrbpp2 rbpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrbpp3 rbpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrbpp4 rbpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrbpp5 rbpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrbpp6 rbpp vss sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8
xcrbpn1 rbpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrbpn2 rbpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrbpn3 rbpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrbpn4 rbpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrbpn5 rbpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrbpn6 rbpn vss sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8

* C2, 12 pF per side
xcrlpp1 rlpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrlpp2 rlpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrlpp3 rlpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrlpp4 rlpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrlpp5 rlpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrlpp6 rlpp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrlpn1 rlpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrlpn2 rlpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrlpn3 rlpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrlpn4 rlpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrlpn5 rlpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrlpn6 rlpn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends core
