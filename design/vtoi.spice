* ----------------------------------------------------------------------------
* vtoi.spice    Degenerated-pair V-to-I converter for itot
* ----------------------------------------------------------------------------

.subckt vtoi vctrl itot ib_fixed ib_taila ib_tailb vdd vss

* ---- Input pair -------------------------------------------------------------
* The reference side is a quarter of the input's W/L, so the pair balances about
* 45 mV below vref and the nominal die locks near vctrl = 0.85 V.
* W/L=2 keeps the input's VGS high enough that the fold leaves it in saturation
* at vctrl = 1.4 V and 1.7 V, 0 C, ss.
xinput     ib_fixed  vctrl     ib_taila  vss       sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefside   vdd       vref      ib_tailb  vss       sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Degeneration -----------------------------------------------------------
* 18 triode nfets in series, about 690 squares, set K_osc near 15 kHz/V at the
* nominal lock with the 4:1 copy.
* L=16 each: nfet W=0.42 at L=20 fails the kit's model check at ss (negative pclm).
xdegen1    ib_taila  deg_gate  deg1      vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen2    deg1      deg_gate  deg2      vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen3    deg2      deg_gate  deg3      vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen4    deg3      deg_gate  deg4      vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen5    deg4      deg_gate  deg5      vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen6    deg5      deg_gate  deg6      vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen7    deg6      deg_gate  deg7      vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen8    deg7      deg_gate  deg8      vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen9    deg8      deg_gate  deg9      vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen10   deg9      deg_gate  deg10     vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen11   deg10     deg_gate  deg11     vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen12   deg11     deg_gate  deg12     vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen13   deg12     deg_gate  deg13     vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen14   deg13     deg_gate  deg14     vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen15   deg14     deg_gate  deg15     vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen16   deg15     deg_gate  deg16     vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen17   deg16     deg_gate  deg17     vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen18   deg17     deg_gate  ib_tailb  vss       sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Degeneration gate drive -------------------------------------------------
* A pfet follower holds the gates one VSG above the vctrl-side source. The chain's
* overdrive then tracks the nfet threshold at every corner (0.33 to 0.38 V at lock),
* and it grows as the pair steers toward high itot, where the slow and hot corners lock.
* Two L=16 devices in series for a VSG near 1 V at a few nA
xfollow1   follow_mid ib_taila  deg_gate  deg_gate  sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfollow2   vss       ib_taila  follow_mid deg_gate  sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.175 of the fold current, 4 to 6 nA over the lock range
xfollowsrc deg_gate  ib_fixed  vdd       vdd       sky130_fd_pr__pfet_01v8 w=17.5 l=1 ad=5.075 as=5.075 pd=35.58 ps=35.58

* ---- Output fold and copy ---------------------------------------------------
* The diode carries the pair's vctrl-side current plus the fixed 10 nA sunk by bias
* on the same node, and four equal units copy their sum into itot. The pair and its
* fold run at a quarter of itot to save supply current; the loop absorbs the copy's
* ratio error.
* W/L=100: low VSG, so the input device keeps 0.16 V of VDS at vctrl = 1.4 V, 1.7 V, 0 C, ss
xfold      ib_fixed  ib_fixed  vdd       vdd       sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xcopy_1    itot      ib_fixed  vdd       vdd       sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xcopy_2    itot      ib_fixed  vdd       vdd       sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xcopy_3    itot      ib_fixed  vdd       vdd       sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xcopy_4    itot      ib_fixed  vdd       vdd       sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* ---- Reference at vdd/2 ----------------------------------------------------
* Two equal diodes, each of two L = 16 devices in series with every body on its own
* source, split vdd exactly in half at 0.5 to 10 nA.
xupper1    upper_mid vref      vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xupper2    vref      vref      upper_mid upper_mid sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlower1    lower_mid vss       vref      vref      sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlower2    vss       vss       lower_mid lower_mid sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vtoi
