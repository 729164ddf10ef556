* vctrl to the replica's tail bias, poles inside the tuning loop
* ----------------------------------------------------------------------------
* tail_ac.sp    Poles from vctrl to the replica tails
* ----------------------------------------------------------------------------

.include $ROOT/design/core.spice
.include $ROOT/design/biquad.spice
.include $ROOT/design/replica.spice
.include $ROOT/design/buntune.spice

* ---- Supply, reference current, pins ------------------------------------------
vsup   vdd    0  {vdd}
iiref  0      iref  20n
vref   ref    0  0
vinp   inp    0  {vdd/2}
vinn   inn    0  {vdd/2}
rt3    vdd    trim3    10k
rt2    trim2  0        10k
rt1    trim1  0        10k
rt0    trim0  0        10k
rten   test_en 0       10k
rc3    code3  0        100k
rc2    code2  0        100k
rc1    code1  0        100k
rc0    code0  0        100k
raz    az     0        100k

* ---- Control voltage near its locked value ------------------------------------
vctl   vctrl  0  dc 0.93 ac 1

xdut vdd 0 inp inn outp outn ref iref trim3 trim2 trim1 trim0 test_en
+    code3 code2 code1 code0 az lead refbuf vctrl iblf vco buntune_plant

* The replica's tail current follows exp(vbn/nUT), so its small-signal part is
* proportional to v(rvbn): the transfer to rvbn holds every pole up to the tails.
.control
set num_threads=1
op
ac dec 40 10 1meg
let tail = v(xdut.rvbn)
let norm = mag(tail)/mag(tail[0])
let ph = (180/pi)*cph(tail) - (180/pi)*cph(tail)[0]
meas ac pole_hz when norm=0.7071 fall=1
let pole_khz = pole_hz/1000
echo "pole_khz = $&pole_khz"
meas ac phase_720_deg find ph at=720
meas ac phase_2k_deg find ph at=2k
rusage all
.endc
.end
