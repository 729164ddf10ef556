* biquad_ac.sp    Filter centre frequency, Q and gain from AC
* ----------------------------------------------------------------------------
* biquad_ac.sp    Filter centre frequency, Q and gain from AC
* ----------------------------------------------------------------------------
.include $ROOT/design/core.spice
.include $ROOT/design/biquad.spice
.include $ROOT/design/replica.spice

* near the tt lock current, so f0 sits near 8 kHz
.param ib = 105n

* supply and bias, sourced into the tail diodes
vdd  vdd 0 {vdd}
ibf  0 ibf {ib}
ibr  0 ibr {ib}

* input source, 50 kohm legs at vdd/2
vcmi ci  0   {vdd/2}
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
ac dec 400 2k 30k

* f0 where the output phase crosses zero
let vo   = v(outp) - v(outn)
let ph   = 180*cph(vo)/pi
let gdb  = db(vo)
meas ac f0 when ph=0 cross=1
meas ac gmax max gdb
let thr  = gmax - 3.0103
meas ac flow  when gdb=thr rise=1
meas ac fhigh when gdb=thr fall=1
let q    = f0/(fhigh - flow)

echo "f0_hz = $&f0"
echo "gain_db = $&gmax"
echo "q = $&q"
.endc
.end
