* ----------------------------------------------------------------------------
* loopfilter.spice    Lead-lag filter with transconductor resistor
* ----------------------------------------------------------------------------
.subckt loopfilter vctrl ibias vdd vss

* capacitors
* C1 floats between vctrl and the resistor node, so the resistor can be a grounded transconductor
xc1 vctrl rnode sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* ibias diode, 10 nA
xmpd1  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd2  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd3  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 1.7 nA
* L=16: half a diode unit, about 1.7 nA, for Gm near 20 nS
xmpt   tail   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference level, 1.7 nA
xmpr   vref   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W/L=5: deep weak inversion, vref near 0.3 V leaves room for the pair at 1.7 V
xmnr   vref   vref   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair
* Bodies on the tail: a pfet pair with its well at vdd does not fit under 1.7 V at these levels.
xmia   da     vref   tail   tail sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmib   rnode  rnode  tail   tail sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load, output on rnode
xmla   da     da     vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb   rnode  da     vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends loopfilter
