* ----------------------------------------------------------------------------
* vtoi.spice    Degenerated-pair V-to-I converter for itot
* ----------------------------------------------------------------------------

.subckt vtoi vctrl itot ib_fixed ib_taila ib_tailb vdd vss

* ---- Input pair -------------------------------------------------------------
* W/L=10: deep weak inversion keeps 1/gm small against the degeneration
xinput     ib_fixed vctrl ib_taila vss  sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrefside   vdd      vref  ib_tailb vss  sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- Degeneration -----------------------------------------------------------
* Triode nfets in series, 190 squares at a few hundred mV overdrive, in place of a poly resistor
* L=16 each: nfet W=0.42 at L=20 fails the kit's model check at ss (negative pclm).
xdegen1    ib_taila  deg_gate deg1      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen2    deg1      deg_gate deg2      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen3    deg2      deg_gate deg3      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen4    deg3      deg_gate deg4      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen5    deg4      deg_gate ib_tailb  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Degeneration gate drive ------------------------------------------------
* A pfet follower holds the gates one VSG above the vctrl-side source, so the chain's
* resistance falls as vctrl rises and offsets the pair's own compression at high itot.
* With the gates at vdd, K_osc at 106 nA fell to half its value at 80 nA.
* L=16: high VSG, about 0.9 V at a few nA
xfollow    vss ib_taila deg_gate deg_gate  sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a few nA, copied from the output fold
xfollowsrc deg_gate ib_fixed vdd vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Output fold -------------------------------------------------------------
* The diode carries the pair's vctrl-side current plus the fixed 40 nA sunk by bias
* on the same node, and the copy sources their sum into trim_mirror.
* W/L=20: low VSG leaves the input device in saturation up to vctrl=1.35 V at 1.7 V
xfold_1    ib_fixed ib_fixed vdd vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfold_2    ib_fixed ib_fixed vdd vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfold_3    ib_fixed ib_fixed vdd vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfold_4    ib_fixed ib_fixed vdd vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy_1    itot     ib_fixed vdd vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy_2    itot     ib_fixed vdd vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy_3    itot     ib_fixed vdd vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy_4    itot     ib_fixed vdd vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- Reference at vdd/2 ----------------------------------------------------
* Two equal diodes, each of two L=16 devices in series with every body on its own
* source, split vdd exactly in half at 0.5 to 10 nA.
xupper1    upper_mid vref vdd vdd               sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xupper2    vref vref upper_mid upper_mid        sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlower1    lower_mid vss vref vref              sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlower2    vss vss lower_mid lower_mid          sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vtoi
