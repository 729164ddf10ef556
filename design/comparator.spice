* ----------------------------------------------------------------------------
* comparator.spice    AC-coupled symmetric OTA comparator, fast test path
* ----------------------------------------------------------------------------
.subckt comparator inp inn out ibias test_en az hold vdd vss

* ---- bias ------------------------------------------------------------------
* ibias diode, 10 nA
* L=4: weak inversion, four units so one unit copies 2.5 nA
xmb1   ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2   ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3   ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4   ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input level and resistor gate, about 0.1 nA
xmb5   vg     ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb6   vg     vg     vcm    vss  sky130_fd_pr__nfet_01v8 w=80 l=16 ad=23.2 as=23.2 pd=160.58 ps=160.58
* L=8: lifts vcm near 0.5 V for the pfet pairs
xmb7   vcm    vcm    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- AC coupling -----------------------------------------------------------
* 4 pF and about 6 Gohm put the corner near 6.5 Hz at tt
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=44 l=45
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=44 l=45
* Weak-inversion triode devices. Their conductance is their forward current over UT, set by the replica above.
xmrp1  gp     vg     rp1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrp2  rp1    vg     rp2    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrp3  rp2    vg     rp3    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrp4  rp3    vg     vcm    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrn1  gn     vg     rn1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrn2  rn1    vg     rn2    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrn3  rn2    vg     rn3    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrn4  rn3    vg     vcm    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-up clamps
* The bp nodes rise about 0.6 V above vcm at power-up, and the pseudo-resistors
* alone would hold the pair cut off for tens of ms. These diodes conduct only past
* about 0.3 V, so they bring gp and gn back within reach of the pair at once.
xmkp1  vcm    vcm    gp     gp   sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkp2  gp     gp     vcm    vcm  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkn1  vcm    vcm    gn     gn   sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkn2  gn     gn     vcm    vcm  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-up restore
* At 1.7 V and 0 C the clamps leave gp and gn about 0.45 V above vcm, beyond the
* pair's input range, and the clock stopped after two edges. A timer holds both
* inputs at vcm for 1.5 to 2.3 ms after power-up, until the bp nodes have reached
* their common mode. The release stores the signal of that instant as an offset,
* always smaller than the amplitude, which then decays.
* eight bias units in series charge 2.4 pF, about 0.3 nA
xmu1   pu1    ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu2   pu2    ibias  pu1    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu3   pu3    ibias  pu2    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4   pu4    ibias  pu3    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu5   pu5    ibias  pu4    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu6   pu6    ibias  pu5    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu7   pu7    ibias  pu6    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu8   pu     ibias  pu7    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuc   vss    pu     vss    vss  sky130_fd_pr__nfet_01v8 w=17 l=17 ad=4.93 as=4.93 pd=34.58 ps=34.58

* hold while pu is low
* The hold is a port, so the phase detector can wait for the clock after it.
xmua   hold   pu     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmub   hold   pu     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmue   gp     hold   vcm    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmuf   gn     hold   vcm    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- symmetric OTA, same in both modes --------------------------------------
* tail, 5 nA
xmt1   tail   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2   tail   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
xmip   dp     gp     tail   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin   dn     gn     tail   vdd  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads and mirrors, 2.5 nA per branch
xmlp   dp     dp     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmln   dn     dn     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop   so     dp     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon   pm     dn     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpm   pm     pm     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpo   so     pm     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- slow output -----------------------------------------------------------
* Starved first inverter limits crossover current while so slews through mid-rail.
xms1   sp     ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2   s1     so     sp     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3   s1     so     sn     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms4   sn     dp     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L=8: s1 still moves slowly, so this inverter is kept weak
xms5   sd     s1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms6   sd     s1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- mode control ----------------------------------------------------------
xmc1   tenb   test_en vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc2   tenb   test_en vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc3   azb    az     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc4   azb    az     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* autozero release order
* Stage 2 releases first, then stage 3, then the output gate, and the pair is
* reconnected last. Each stage lets go while the next one still stores, so only
* the output gate's own kick remains, divided by the gain of all three stages.
xmc5   az1    azb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc6   az1    azb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc7   az2b   az1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc8   az2b   az1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc9   az2    az2b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcA   az2    az2b   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcB   az3b   az2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcC   az3b   az2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcD   az3    az3b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcE   az3    az3b   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- fast path, test mode only --------------------------------------------
* input switches
* L=1 on every switch keeps the off-state leakage of the floating nodes low at ff and 70 C.
xmf1   ap     az3b   gp     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf2   an     az3b   gn     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf3   ap     az3    vcm    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf4   an     az3    vcm    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1, 0.5 uA
* Supply switch in series with the tail, so the path draws nothing while test_en is low.
xmf5   f1s    tenb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf6   f1t    ibias  f1s    vdd  sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmf7   o1n    ap     f1t    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf8   o1p    an     f1t    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cross-coupled devices at two thirds of the diode W/L cancel part of its gm and raise the gain.
xmf9   o1n    o1n    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfA   o1p    o1p    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfB   o1n    o1p    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfC   o1p    o1n    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output clamps
xmf1c  o1p    o1p    o1n    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf1d  o1n    o1n    o1p    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* offset storage, stage 1 to 2
xcf1 o1p bp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcf2 o1n bn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmfD   bp     az     vcm    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfE   bn     az     vcm    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 2, 1 uA
xmfF   f2s    tenb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfG   f2t    ibias  f2s    vdd  sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xmfH   o2n    bp     f2t    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfI   o2p    bn     f2t    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfJ   o2n    o2n    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfK   o2p    o2p    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf2a  o2n    o2p    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf2b  o2p    o2n    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Clamps hold the difference near one threshold, so cp and cn stay above ground
* and their reset switches stay off when stage 2 saturates.
xmf2c  o2p    o2p    o2n    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf2d  o2n    o2n    o2p    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* offset storage, stage 2 to 3
xcf3 o2p cp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcf4 o2n cn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Stage 3 autozeroes in unity feedback, with o3 tied to its inverting input cn and
* cp tied to the mirror node m3. This stores cp and cn about 0.15 V above vcm, so
* their lowest swing stays above ground and the open switches stay off.
xmfN   cp     az1    m3     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The feedback switch is split, and its middle is held at m3 while open, so cn
* leaks as cp does and o3's full swing never appears across it.
xmfO   cn     az1    f3m    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfL   f3m    az1    o3     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf3a  f3m    az2b   m3     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 3, 1 uA, single-ended
xmfP   f3s    tenb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfQ   f3t    ibias  f3s    vdd  sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xmfR   m3     cp     f3t    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfS   o3     cn     f3t    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfT   m3     m3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfU   o3     m3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds o3 low while the path is off
xmfV   o3     tenb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fast output
* The first gate is a common-source stage behind its own storage capacitor, shorted
* from drain to gate while az2 is high, so it trips at the level it stored.
* g4 swings over most of the supply, so its switch is long to hold the stored level.
xcf5 o3 g4 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmfM   g4     az2    f4     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfW   f4     ibias  f3s    vdd  sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
* cascode at vdd keeps the gate-drain capacitance of xmfX off g4
xmf4a  f4     vdd    f4c    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfX   f4c    g4     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds f4 low while the path is off
xmf0   f4     tenb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfY   fd     f4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfZ   fd     f4     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- output select ---------------------------------------------------------
xmx1   xs     sd     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmx2   xs     tenb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmx3   xs     sd     x1     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmx4   x1     tenb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmx5   xf     fd     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmx6   xf     test_en vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmx7   xf     fd     x2     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmx8   x2     test_en vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmx9   out    xs     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmxA   out    xf     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmxB   out    xs     x3     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmxC   x3     xf     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends comparator

