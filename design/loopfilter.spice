* ----------------------------------------------------------------------------
* loopfilter.spice    Lead-lag filter with transconductor resistor
* ----------------------------------------------------------------------------
.subckt loopfilter vctrl ibias run vdd vss

* ---- Capacitors -------------------------------------------------------------
* C1, 20 pF
* C1 floats between vctrl and rnode, so the resistor can be a grounded transconductor.
xc1_1   vctrl  rnode  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_2   vctrl  rnode  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_3   vctrl  rnode  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_4   vctrl  rnode  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_5   vctrl  rnode  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_6   vctrl  rnode  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_7   vctrl  rnode  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_8   vctrl  rnode  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_9   vctrl  rnode  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_10  vctrl  rnode  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_11  vctrl  rnode  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* C2, 0.5 pF
* C1/40, for phase margin against the poles behind vctrl at the largest K_osc
xc2     vctrl  vss    sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- Bias -------------------------------------------------------------------
* ibias diode, 10 nA
xmpd1   ibias  ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=8  ad=0.58   as=0.58   pd=4.58 ps=4.58
xmpd2   ibias  ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=8  ad=0.58   as=0.58   pd=4.58 ps=4.58

* tail, 7 nA
* Sets R near 71 Mohm and carries almost three times the pump current, so the
* resistor takes the whole pump current at every corner. L=12.3 scales the
* bias units' current at their own width, which fixes the ratio.
xmpt1   tail   ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=12.3 ad=0.58 as=0.58   pd=4.58 ps=4.58
xmpt2   tail   ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=12.3 ad=0.58 as=0.58   pd=4.58 ps=4.58

* reference level, 3.5 nA
* A copy of the input device with its gate at vss and its well on its source,
* so vref sits where the pair's sources rest and no well junction is forward
* biased at rest.
xmpr    vref   ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=12.3 ad=0.58 as=0.58   pd=4.58 ps=4.58
xmrr    vss    vss    vref   vref   sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Well-driven pair -------------------------------------------------------
* Gates at vss, inputs on the wells. The well's transconductance is about a
* quarter of the gate's, so a 7 nA tail gives R near 71 Mohm with a linear
* range of about +-0.2 V, where a gate-driven pair of this tail gives 14 Mohm.
* A series stack of long devices reached the same R, but cost the system
* transient three times the Newton iterations.
xmia    da     vss    tail   vref   sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmib    db     vss    tail   rnode  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Output mirrors ---------------------------------------------------------
* rnode takes the difference of the two sides, so it sinks when it rises.
xmla    da     da     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8  ad=0.58   as=0.58   pd=4.58 ps=4.58
xmlo    rnode  da     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8  ad=0.58   as=0.58   pd=4.58 ps=4.58
xmlb    db     db     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8  ad=0.58   as=0.58   pd=4.58 ps=4.58
xmlc    pm     db     vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=8  ad=0.58   as=0.58   pd=4.58 ps=4.58
xmpm    pm     pm     vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=8  ad=0.58   as=0.58   pd=4.58 ps=4.58
xmpo    rnode  pm     vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=8  ad=0.58   as=0.58   pd=4.58 ps=4.58

* ---- Preset -----------------------------------------------------------------
* Until run rises, C1 is held at vdd/2 less vref: vctrl is tied to a divider and
* rnode to vref, which sinks whatever the coupling through C1 brings. A preset
* at vctrl alone would charge C1 only through the transconductor's few nA.
xipr    runb   run    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinr    runb   run    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vdd/2 divider, off once run is high
* Diodes with each well on its own source split the supply in half.
xdsw    dtop   run    vdd    vdd    sky130_fd_pr__pfet_01v8 w=2    l=0.5 ad=0.58  as=0.58   pd=4.58 ps=4.58
xdup    mid    mid    dtop   dtop   sky130_fd_pr__pfet_01v8 w=2    l=1  ad=0.58   as=0.58   pd=4.58 ps=4.58
xddn    vss    vss    mid    mid    sky130_fd_pr__pfet_01v8 w=2    l=1  ad=0.58   as=0.58   pd=4.58 ps=4.58

* switches, L=1 for low leakage once open
xsvn    vctrl  runb   mid    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsvp    vctrl  run    mid    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsrn    rnode  runb   vref   vss    sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends loopfilter
