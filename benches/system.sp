* buntune system: whole circuit from a cold start, chopped 1 mVpp tone at 8 kHz
* ----------------------------------------------------------------------------
* system.sp    Cold start, lock time, gain and supply current
* ----------------------------------------------------------------------------

.include $ROOT/design/core.spice
.include $ROOT/design/biquad.spice
.include $ROOT/design/replica.spice
.include $ROOT/design/buntune.spice

.param fref   = 8k
.param tref   = {1/fref}
.param edge   = 1u
.param vchop  = 0.5m


* ---- Supply and reference current ---------------------------------------------
vsup   vdd  0  pwl(0 0 100u {vdd})
iiref  0    iref  pwl(0 0 100u 20n)

* ---- Reference clock through its driver's impedance ----------------------------
vref   refsrc 0  pulse(0 {vdd} {tref/2} {edge} {edge} {tref/2-edge} {tref})
rref   refsrc ref  1k

* ---- Chopped tone, in phase with ref, 50 kohm in each leg -------------------------
ecm    cm     0  vdd 0 0.5
vchp   srcp   cm  pulse({-vchop/2} {vchop/2} {tref/2} {edge} {edge} {tref/2-edge} {tref})
echn   srcn   cm  srcp cm -1
rinp   srcp   inp  50k
rinn   srcn   inn  50k

* ---- Trim at code 8, normal mode ------------------------------------------------
rt3    vdd    trim3    10k
rt2    trim2  0        10k
rt1    trim1  0        10k
rt0    trim0  0        10k
rten   test_en 0       10k

* ---- Demodulator load -----------------------------------------------------------
cloadp outp   0  2p
cloadn outn   0  2p

xdut vdd 0 inp inn outp outn ref iref trim3 trim2 trim1 trim0 test_en
+    code3 code2 code1 code0 done buntune

* 12 ms: lock is due by 8 ms, and the last 2 ms are taken for the final
* frequency, the gain and the current.
* Gear integration: with the trapezoidal rule a clear that fell inside one long
* step made the detector's release node ring beyond the rails, which cut the
* clear short and dipped vctrl.
.option klu method=gear
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.xplant.rbp_p) v(xdut.xplant.rbp_n) v(xdut.vctrl) i(vsup) v(xdut.vco) v(xdut.xplant.hold) v(xdut.xplant.run)
tran 1u 12m 0 2u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let replica = v(xdut.xplant.rbp_p) - v(xdut.xplant.rbp_n)
let vctrl = v(xdut.vctrl)
let isup = -i(vsup)
wrdata system.data vout vin replica vctrl isup
wrdata start.data v(xdut.vco) v(xdut.xplant.hold) v(xdut.xplant.run)
rusage all
.endc
.end
