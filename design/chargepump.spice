* ----------------------------------------------------------------------------
* chargepump.spice    Nanoamp charge pump, 2.5 nA up and down
* ----------------------------------------------------------------------------
.subckt chargepump up upb dn dnb out ibias vdd vss

* ibias diode, 10 nA
* L=8: weak inversion, two 5 nA units that the detector's timing copies
xmpd1  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd2  ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* up source, 2.5 nA
* L=16: half a unit's current, for the loop's lower crossover
xmpu   su     ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink reference and sink, 2.5 nA
xmpr   nb     ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W=2 L=16: same area as the pfet sources for matched up and down
xmnd   nb     nb     vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnu   sd     nb     vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switches at the sources
* L=0.5: lower off leakage than at minimum length
xmsu   out    upb    su     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsd   out    dn     sd     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* feedthrough dummies
* Half-size devices shorted on out and driven by the complements cancel the switches' gate kick on out.
xmdu   out    up     out    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdd   out    dnb    out    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends chargepump
