buntune cmfb: phase margin of the four common-mode loops
* ----------------------------------------------------------------------------
* cmfb.sp    Common-mode loop phase margin, four loops
* ----------------------------------------------------------------------------
.include $ROOT/design/core.spice
.include $ROOT/design/biquad.spice
.include $ROOT/design/replica.spice


.param ib  = 80n
.param a1  = 0
.param a2  = 0
.param a3  = 0
.param a4  = 0

* supply and bias, sourced into the tail diodes
vdd  vdd 0 {vdd}
ibf  0 ibf {ib}
ibr  0 ibr {ib}

* input source, 50 kohm legs at vdd/2
vcmi ci  0   {vdd/2}
rsp  ci  inp 50k
rsn  ci  inn 50k
cl1  outp 0 2p
cl2  outn 0 2p

* comparator inputs, estimated
ccp1 outp 0 5f
ccp2 outn 0 5f
ccr1 rbpp 0 5f
ccr2 rbpn 0 5f

* blocks, each ctl net cut between its cmfb (c) and its loads (o)
xcore outp outn flpp flpn fbo flo fvbn fvpc fvcm
+ rbpp rbpn rlpp rlpn rbo rlo rvbn rvpc rvcm vdd 0 core
xbq   inp inn outp outn ibf flpp flpn fbc fbo flc fvbn fvpc fvcm vdd 0 biquad
xrep  rbpp rbpn ibr rlpp rlpn rbc rlc rvbn rvpc rvcm vdd 0 replica

* loop breaks
* 1 MH closes each loop at DC only. The replica oscillates with its kick, so the
* operating point here is the symmetric one and the loops are judged about it.
* Its kick capacitor has an equal partner on rbp_n, so in AC the common mode
* does not couple into the growing differential mode.
l1 fbc fbo 1meg
l2 flc flo 1meg
l3 rbc rbo 1meg
l4 rlc rlo 1meg
c1 fbo s1 1
c2 flo s2 1
c3 rbo s3 1
c4 rlo s4 1
v1 s1 0 dc 0 ac {a1}
v2 s2 0 dc 0 ac {a2}
v3 s3 0 dc 0 ac {a3}
v4 s4 0 dc 0 ac {a4}

.control
set num_threads=1
let pm = vector(4)

* loop 1, filter bp
alterparam a1 = 1
reset
ac dec 50 1 10meg
let t = -v(fbc)/v(fbo)
let tm = db(t)
meas ac fu when tm=0 fall=last
let ph = 180*cph(t)/pi
meas ac phu find ph at=fu
let pm[0] = 180 + phu

* loop 2, filter lp
alterparam a1 = 0
alterparam a2 = 1
reset
ac dec 50 1 10meg
let t = -v(flc)/v(flo)
let tm = db(t)
meas ac fu when tm=0 fall=last
let ph = 180*cph(t)/pi
meas ac phu find ph at=fu
let pm[1] = 180 + phu

* loop 3, replica bp
alterparam a2 = 0
alterparam a3 = 1
reset
ac dec 50 1 10meg
let t = -v(rbc)/v(rbo)
let tm = db(t)
meas ac fu when tm=0 fall=last
let ph = 180*cph(t)/pi
meas ac phu find ph at=fu
let pm[2] = 180 + phu

* loop 4, replica lp
alterparam a3 = 0
alterparam a4 = 1
reset
ac dec 50 1 10meg
let t = -v(rlc)/v(rlo)
let tm = db(t)
meas ac fu when tm=0 fall=last
let ph = 180*cph(t)/pi
meas ac phu find ph at=fu
let pm[3] = 180 + phu

print pm
let worst = minimum(pm)
echo "phase_margin_deg = $&worst"
rusage all
.endc
.end
