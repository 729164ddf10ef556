buntune resonators: filter resonator f0 against the replica's, core alone
* ----------------------------------------------------------------------------
* resonators.sp    Filter and replica resonator centre frequencies
* ----------------------------------------------------------------------------
.include $ROOT/design/core.spice
.include $ROOT/design/cmfb.spice
.include $ROOT/design/gmc_bias.spice

.param ib  = 85n
.csparam ib0 = {ib}

* supply and bias, one gmc_bias for both resonators
* The trim mirror's pfet outputs source ibin, so the test current flows in.
vdd   vdd 0 {vdd}
iib   vdd ib {ib}
xbias ib vbn vbn4 vbp vbp4 vpc vcm vdd 0 gmc_bias

* core
xcore fbpp fbpn flpp flpn fctlbp fctllp vbn vpc vcm
+ rbpp rbpn rlpp rlpn rctlbp rctllp vbn vpc vcm vdd 0 core

* common-mode loops, as in the biquad and the replica
xcmfb fbpp fbpn vcm fctlbp vbn vdd 0 cmfb
xcmfl flpp flpn vcm fctllp vbn vdd 0 cmfb
xcmrb rbpp rbpn vcm rctlbp vbn vdd 0 cmfb
xcmrl rlpp rlpn vcm rctllp vbn vdd 0 cmfb

* wire loads of the periphery, estimated as in the biquad and the replica
cwfb  fctlbp 0 10f
cwfl  fctllp 0 10f
cwrb  rctlbp 0 10f
cwrl  rctllp 0 10f
cwbn  vbn    0 20f
cwpc  vpc    0 20f
cwcm  vcm    0 20f

* demodulator load, which the replica's sixth MIM unit stands in for
cloadp fbpp 0 2p
cloadn fbpn 0 2p

* differential test currents into the bp nodes
iff fbpn fbpp dc 0 ac 1n
ifr rbpn rbpp dc 0 ac 1n

.control
set num_threads=1

* f0 is where each bp impedance turns real, falling from inductive to capacitive.
* Each pass scales the current towards a replica at 8 kHz. f0 goes nearly as the
* current in weak inversion, and from the second pass on the exponent is taken
* from the last two passes.
let ib_now = ib0
let ib_last = ib0
let f_last = 0
let exponent = 1
let f_filter = 0
let f_replica = 0
let err = 0
let pass = 0
while pass < 5
  ac dec 2000 1k 64k
  let phf = 180/pi*cph(v(fbpp) - v(fbpn))
  let phr = 180/pi*cph(v(rbpp) - v(rbpn))
  meas ac ffilter when phf=0 fall=1
  meas ac freplica when phr=0 fall=1
  let f_filter = ffilter
  let f_replica = freplica
  let err = 100*(f_filter/f_replica - 1)
  let step = abs(ln(ib_now/ib_last))
  if step > 1e-4
    let exponent = ln(f_replica/f_last)/ln(ib_now/ib_last)
  end
  let f_last = f_replica
  let ib_last = ib_now
  if pass < 4
    let ib_now = ib_now*exp(ln(8000/f_replica)/exponent)
    alterparam ib = $&ib_now
    reset
  end
  let pass = pass + 1
end

let ib_na = ib_last*1e9
echo "bias_na = $&ib_na"
echo "f_filter_hz = $&f_filter"
echo "f_replica_hz = $&f_replica"
echo "f0_error_pct = $&err"
.endc
.end
