* ----------------------------------------------------------------------------
* trim_mirror.spice    Binary-weighted filter and replica current sources
* ----------------------------------------------------------------------------
.subckt trim_mirror itot ibf ibr trim3 trim2 trim1 trim0 code3 code2 code1 code0 test_en vdd vss

* ============================================================================
* Input, shared by both outputs
* ============================================================================

* nfet stacked diode, ten units
* The cascode diode above the units sets the gate of the copy's cascode, so the
* copy runs at the diode's own VDS. Every shared device scales both outputs alike.
xnc       itot     itot     nd       vss  sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnd_1     nd       nd       vss      vss  sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnd_2     nd       nd       vss      vss  sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnd_3     nd       nd       vss      vss  sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnd_4     nd       nd       vss      vss  sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnd_5     nd       nd       vss      vss  sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnd_6     nd       nd       vss      vss  sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnd_7     nd       nd       vss      vss  sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnd_8     nd       nd       vss      vss  sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnd_9     nd       nd       vss      vss  sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnd_10    nd       nd       vss      vss  sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* copy of one tenth into the pfet diode
* W=9.37 sets ibr = itot at tt. It makes up for the pfet diode's 0.2 V of VSD,
* against 0.77 V on the output units.
xncopy    ncopy    nd       vss      vss  sky130_fd_pr__nfet_01v8 w=9.37 l=20 ad=2.717 as=2.717 pd=19.32 ps=19.32
xncopyc   px       itot     ncopy    vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy of one tenth for the cascode gate line
xnbias    pc       nd       vss      vss  sky130_fd_pr__nfet_01v8 w=10.1 l=20 ad=2.929 as=2.929 pd=20.78 ps=20.78

* pfet diode, eight units
* Two output devices of four units each, so the outputs copy its density exactly.
xpd_1     px       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xpd_2     px       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58

* gate line follower
* The outputs hang about 140 pF of gate on pd, which 8.5 nA of diode current
* took over 10 ms to pull down. The follower and its 100 nA sink settle pd in
* 1.5 ms from the supply ramp. The 5 pF on px is the loop's dominant pole
* and without it the loop oscillated with a 3 ms period.
xpf       vdd      px       pd       vss  sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpsink    pd       nd       vss      vss  sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpcomp    px       vss      sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* power-up pull-down
* The outputs' gates pull pd up with the supply ramp. With px coupled to vss it
* stays low meanwhile, so this pfet pulls pd down at once instead of the sink's
* 0.6 V/ms, and the replica's bias is up before the comparator's hold ends.
* Locked, px sits about 0.6 V above pd and the device is off.
xpslew    vss      px       pd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* cascode gate line
* Eight units and their cascode as a stacked diode, so every output unit runs
* near the pfet units' own VSD.
xpb1_1    pb       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xpb1_2    pb       pb       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xpb2      pc       pc       pb       vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ============================================================================
* Outputs
* ============================================================================
* A unit is 1/80 of itot, 360 um2 of pfet at about 1 nA. A four-unit device is
* W=72 L=20. Narrower devices carry more current per width in weak inversion,
* so the one-, two- and three-unit devices are narrowed to their share at tt.
* Each output holds 28800 um2 at code 8, which keeps ibf/ibr within 0.15% (1 sigma).

* replica, 80 units
xr_1      rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_2      rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_3      rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_4      rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_5      rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_6      rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_7      rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_8      rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_9      rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_10     rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_11     rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_12     rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_13     rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_14     rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_15     rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_16     rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_17     rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_18     rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_19     rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xr_20     rd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xrc       rc       pc       rd       vdd  sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* always on, to match the filter path's switch
xrsw      rc       vdd      ibr      vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* filter, 71 fixed units
xf_1      fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_2      fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_3      fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_4      fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_5      fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_6      fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_7      fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_8      fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_9      fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_10     fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_11     fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_12     fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_13     fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_14     fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_15     fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_16     fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_17     fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf_18     fd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=53.8 l=20 ad=15.602 as=15.602 pd=108.18 ps=108.18
xfc       fc       pc       fd       vdd  sky130_fd_pr__pfet_01v8 w=71 l=1 ad=20.59 as=20.59 pd=142.58 ps=142.58
xfsw      fc       vdd      ibf      vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* split unit
* One unit feeds two equal cascodes, so each carries exactly half a unit.
* In test mode one half is dumped to vss and the unit itself never changes state.
xs        sd       pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=16.96 l=20 ad=4.9184 as=4.9184 pd=34.5 ps=34.5
xsca      fc       pc       sd       vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xscb      hc       pc       sd       vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssw      hc       test_b   ibf      vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdump    hc       test_en  vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* binary steps
* bit 0, 1 unit
xb0       b0d      pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=16.96 l=20 ad=4.9184 as=4.9184 pd=34.5 ps=34.5
xb0c      b0c      pc       b0d      vdd  sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0sw     b0c      sel0     ibf      vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
xb1       b1d      pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=35.2 l=20 ad=10.208 as=10.208 pd=70.98 ps=70.98
xb1c      b1c      pc       b1d      vdd  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1sw     b1c      sel1     ibf      vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
xb2       b2d      pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xb2c      b2c      pc       b2d      vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2sw     b2c      sel2     ibf      vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3, 8 units
xb3_1     b3d      pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xb3_2     b3d      pd       vdd      vdd  sky130_fd_pr__pfet_01v8 w=72 l=20 ad=20.88 as=20.88 pd=144.58 ps=144.58
xb3c      b3c      pc       b3d      vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb3sw     b3c      sel3     ibf      vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* Code select
* ============================================================================
* static CMOS at L=0.5, leakage only
xtestp    test_b   test_en  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtestn    test_b   test_en  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0: sel = test_en ? code0 : trim0
xsel0pa   mid0     trim0    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel0pb   mid0     test_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel0pc   selb0    code0    mid0     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel0pd   selb0    test_en  mid0     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel0na   selb0    trim0    low0a    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel0nb   low0a    test_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel0nc   selb0    code0    low0b    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel0nd   low0b    test_en  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0p    sel0     selb0    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv0n    sel0     selb0    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1: sel = test_en ? code1 : trim1
xsel1pa   mid1     trim1    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel1pb   mid1     test_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel1pc   selb1    code1    mid1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel1pd   selb1    test_en  mid1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel1na   selb1    trim1    low1a    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel1nb   low1a    test_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel1nc   selb1    code1    low1b    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel1nd   low1b    test_en  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p    sel1     selb1    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1n    sel1     selb1    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2: sel = test_en ? code2 : trim2
xsel2pa   mid2     trim2    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel2pb   mid2     test_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel2pc   selb2    code2    mid2     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel2pd   selb2    test_en  mid2     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel2na   selb2    trim2    low2a    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel2nb   low2a    test_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel2nc   selb2    code2    low2b    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel2nd   low2b    test_en  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p    sel2     selb2    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n    sel2     selb2    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3: sel = test_en ? code3 : trim3
xsel3pa   mid3     trim3    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel3pb   mid3     test_b   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel3pc   selb3    code3    mid3     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel3pd   selb3    test_en  mid3     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel3na   selb3    trim3    low3a    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel3nb   low3a    test_b   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel3nc   selb3    code3    low3b    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel3nd   low3b    test_en  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3p    sel3     selb3    vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3n    sel3     selb3    vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trim_mirror
