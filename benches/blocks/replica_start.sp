* replica_start.sp    Replica start-up and frequency against the filter
* ----------------------------------------------------------------------------
* replica_start.sp    Replica start-up and frequency against the filter
* ----------------------------------------------------------------------------
.include $ROOT/design/core.spice
.include $ROOT/design/biquad.spice
.include $ROOT/design/replica.spice

* near the tt lock current
.param ifin = 105n

* supply ramp and bias ramps, sourced into the tail diodes
* The DC values set the operating point of the AC run that follows.
vdd  vdd 0 dc {vdd}   pwl(0 0 100u {vdd})
vcmi ci  0 dc {vdd/2} pwl(0 0 100u {vdd/2})
ibf  0 ibf dc {ifin}  pwl(0 0 0.5m 40n 3m {ifin})
ibr  0 ibr dc {ifin}  pwl(0 0 0.5m 40n 3m {ifin})

* input source, 50 kohm legs at vdd/2
vinp cip ci  dc 0 ac  0.5
vinn cin ci  dc 0 ac -0.5
rsp  cip inp 50k
rsn  cin inn 50k

* loads
* 5 fF on each bp node stands in for the comparator inputs.
cl1  outp  0 2p
cl2  outn  0 2p
ccp1 outp  0 5f
ccp2 outn  0 5f
ccr1 rbpp  0 5f
ccr2 rbpn  0 5f

* blocks
xcore outp outn flpp flpn fcb fcl fvbn fvpc fvcm
+ rbpp rbpn rlpp rlpn rcb rcl rvbn rvpc rvcm vdd 0 core
xbq   inp inn outp outn ibf flpp flpn fcb fcb fcl fvbn fvpc fvcm vdd 0 biquad
xrep  rbpp rbpn ibr rlpp rlpn rcb rcl rvbn rvpc rvcm vdd 0 replica

.control
set num_threads=1
save rbpp rbpn vdd#branch

* start-up from the supply ramp, no initial conditions
tran 1u 8m 0 1u
let vd = v(rbpp) - v(rbpn)
meas tran amp1 max vd from=0.8m to=1m
meas tran amp3 max vd from=2.8m to=3m
meas tran amp6 max vd from=5.8m to=6m
meas tran ampend max vd from=7m to=8m
meas tran t1 when vd=0 rise=1 from=6.4m
meas tran t9 when vd=0 rise=9 from=6.4m
meas tran idd avg vdd#branch from=7m to=8m
let fosc  = 8/(t9 - t1)
let iddua = -idd*1e6
let a1mv  = amp1*1e3
let a3mv  = amp3*1e3
let a6mv  = amp6*1e3
let aemv  = ampend*1e3

* filter f0 at the same current
save outp outn
ac dec 400 2k 30k
let vo = v(outp) - v(outn)
let ph = 180*cph(vo)/pi
meas ac f0 when ph=0 cross=1
let ratio = 100*(tran1.fosc/f0 - 1)

echo "amp_1ms_mv = $&tran1.a1mv"
echo "amp_3ms_mv = $&tran1.a3mv"
echo "amp_6ms_mv = $&tran1.a6mv"
echo "amp_end_mv = $&tran1.aemv"
echo "fosc_hz = $&tran1.fosc"
echo "f0_hz = $&f0"
echo "fosc_error_pct = $&ratio"
echo "idd_ua = $&tran1.iddua"
.endc
.end
