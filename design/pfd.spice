* ----------------------------------------------------------------------------
* pfd.spice    Phase-frequency detector and reference buffer
* ----------------------------------------------------------------------------

.subckt pfd ref vco hold up upb dn dnb refbuf run vbp vdd vss

* ============================================================================
* Clocks
* ============================================================================
* reference buffer
* L=4 first stage: the 1 us input edges would draw uA of crossover current in a
* short inverter.
xrb1p  refi      ref       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=4   ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrb1n  refi      ref       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb2p  refbuf    refi      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrb2n  refbuf    refi      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb3p  refb      refbuf    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrb3n  refb      refbuf    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VCO inverter
* L=2: the comparator's output edges last tens of ns.
xvb1p  vcob      vco       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb1n  vcob      vco       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* Flip-flops
* ============================================================================
* Each flip-flop is one state node with a bounded pull-up current and fast
* logic around it. Every loop of the detector passes through such a node, so
* the latch sequence cannot be skipped inside one long time step. vbp biases
* every 5 nA unit (one W=2 L=8 pfet of the pump's bias diode).

* ---- Up, set by the reference ----------------------------------------------
* set window, about 10 us
* The window node rises on one 5 nA unit into 130 fF while the clock is high,
* and the set path stays open until it passes the nfet threshold. The clear
* closes it at once, so an edge that arrives during the clear is dropped.
xutp   up_w1     refb      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xutl   up_window vbp       up_w1     vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58 ps=4.58
xutk   up_window clrb      up_w1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xutn   up_window refb      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xutc   vdd       up_window vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58 ps=8.58

* state, about 5 us to switch
* state = not(clr + (sense * (clockb + window))), with every pull-up path
* through one 5 nA unit into 25 fF. No path can move the node faster, so a
* step of the system transient moves it by at most 0.4 V, below the sense
* threshold, and Newton finds one solution per step.
xuqp1  up_s1     clr       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuqp2  up_s2     refb      up_s1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuqp3  up_s3     up_window up_s2     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuqp4  up_s3     up_sense  up_s1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuql   up_state  vbp       up_s3     vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58 ps=4.58
xuqn1  up_state  clr       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuqn2  up_state  up_sense  up_s4     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuqn3  up_s4     refb      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuqn4  up_s4     up_window vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuqc   vdd       up_state  vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=3   ad=0.29   as=0.29   pd=2.58 ps=2.58

* state sensed
* The 5 nA pull-up limits crossover current while the state ramps through
* the threshold. The clear pulls the node up at full strength.
xusp1  up_n1     up_state  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xusl   up_sense  vbp       up_n1     vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58 ps=4.58
xusp2  up_sense  clrb      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xusn   up_sense  up_state  vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs
xuo1p  up        up_sense  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuo1n  up        up_sense  vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuo2p  upb       up        vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuo2n  upb       up        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Down, set by the VCO -------------------------------------------------
* set window
xdtp   dn_w1     vcob      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdtl   dn_window vbp       dn_w1     vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58 ps=4.58
xdtk   dn_window clrb      dn_w1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdtn   dn_window vcob      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdtc   vdd       dn_window vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58 ps=8.58

* state
xdqp1  dn_s1     clr       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdqp2  dn_s2     vcob      dn_s1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdqp3  dn_s3     dn_window dn_s2     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdqp4  dn_s3     dn_sense  dn_s1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdql   dn_state  vbp       dn_s3     vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58 ps=4.58
xdqn1  dn_state  clr       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqn2  dn_state  dn_sense  dn_s4     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqn3  dn_s4     vcob      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqn4  dn_s4     dn_window vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqc   vdd       dn_state  vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=3   ad=0.29   as=0.29   pd=2.58 ps=2.58

* state sensed
xdsp1  dn_n1     dn_state  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdsl   dn_sense  vbp       dn_n1     vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58 ps=4.58
xdsp2  dn_sense  clrb      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdsn   dn_sense  dn_state  vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs
xdo1p  dn        dn_sense  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdo1n  dn        dn_sense  vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdo2p  dnb       dn        vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdo2n  dnb       dn        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* Clear
* ============================================================================
* both set
xbp1   bo1       upb       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp2   both      dnb       bo1       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn1   both      upb       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn2   both      dnb       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release delay, 25 fF
* Falls at once when both are set and rises on 5 nA after they clear.
xr1p   rl1       both      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr1l   release   vbp       rl1       vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58 ps=4.58
xr1n   release   both      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1c   vdd       release   vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=3   ad=0.29   as=0.29   pd=2.58 ps=2.58

* clear delay, 25 fF
* Rises on 5 nA while release is low, so the clear comes about 4 us after both
* outputs are set. Cleared by released.
xr2p   dl1       release   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr2l   delay     vbp       dl1       vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58 ps=4.58
xr2n   delay     released  vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2c   vdd       delay     vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=3   ad=0.29   as=0.29   pd=2.58 ps=2.58

* delays sensed
xh1p   db1       delay     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xh1l   delayb    vbp       db1       vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58 ps=4.58
xh1n   delayb    delay     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1p   rb1       release   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe1l   releaseb  vbp       rb1       vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58 ps=4.58
xe1n   releaseb  release   vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* released = nor(releaseb, both)
* both cuts the pull-up while releaseb rises slowly.
xe2p1  rd1       releaseb  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe2p2  released  both      rd1       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe2n1  released  releaseb  vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2n2  released  both      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clr = nor(delayb, released), held high while run is low
* released cuts the pull-up while delayb rises slowly.
xk1p1  cl1       delayb    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk1p2  clr       released  cl1       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk1p3  clr       run       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk1n1  clr       delayb    cl2       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1n2  clr       released  cl2       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1n3  cl2       run       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2p   clrb      clr       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk2n   clrb      clr       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* Start
* ============================================================================
* The detector stays cleared, and the loop filter preset, until the VCO clock
* has given about four rising edges after the comparator's power-up hold,
* because the replica can start after the hold ends. Each edge adds to count
* the charge that the window node takes to reach the gating pfet's threshold,
* so the count follows a capacitor ratio and not the unit current.

* edge window, 75 fF, stopped once run is high
xsw1   st_w1     vcob      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsw2   st_w2     run       st_w1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswl   st_window vbp       st_w2     vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58 ps=4.58
xswn   st_window vcob      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswc   vdd       st_window vdd       vdd  sky130_fd_pr__pfet_01v8 w=3    l=3   ad=0.87   as=0.87   pd=6.58 ps=6.58

* count, 0.6 pF, cleared during the hold
xsc1   st_c1     vcob      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xscl   st_c2     vbp       st_c1     vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58 ps=4.58
xscg   count     st_window st_c2     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xscr   count     hold      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xscc   vdd       count     vdd       vdd  sky130_fd_pr__pfet_01v8 w=8.5  l=8.5 ad=2.465  as=2.465  pd=17.58 ps=17.58

* count sensed
xsp1   st_n1     count     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xspl   countb    vbp       st_n1     vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58 ps=4.58
xspn   countb    count     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready = nor(hold, countb), set only while vco is low
* Both inputs move slowly, so the pull-up is one 5 nA unit. The count trips just
* after a rising VCO edge, and a detector released there would take the next
* reference edge against the VCO edge a period later, reading up to a full
* period of lag. Released on the falling edge, it reads the phase error within
* half a period. ready holds its level while vco is high.
xrp1   rn1       hold      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp2   rn2       countb    rn1       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp3   rn3       vco       rn2       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrpl   ready     vbp       rn3       vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58 ps=4.58
xrn1   ready     hold      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn2   ready     countb    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* run, buffered
* run drives the clear gate, whose switching would kick a 5 nA node through
* the gate overlap and glitch the clear, so ready is sensed and then buffered
* at full strength.
xrs1   rs1       ready     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrsl   readyb    vbp       rs1       vdd  sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58 ps=4.58
xrsn   readyb    ready     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* run = nor(readyb, hold), so run stays low during the supply ramp, before the
* bias units can pull readyb up.
xrop1  ro1       hold      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrop2  run       readyb    ro1       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xron1  run       readyb    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xron2  run       hold      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pfd
