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

* ---- Control voltage at the corner's lock point -------------------------------------
* tuned.vctrl_v at code 8 (signoff sim of the tuned bench at each corner, after the
* V-to-I's wider range). Other corners take 0.93 V.
* The operating point converges at 0.93 V, and the ramp then walks it to the lock
* point, because a direct start there fails at ss_cold.
vramp  ramp   0  dc 0
block  lock   0  v = 0.93 + v(ramp)*(
+                    (abs(v(vdd)-1.8) < 0.01 && abs(temper-27) < 0.5) ? -0.0917 :
+                    (abs(v(vdd)-1.7) < 0.01 && abs(temper) < 0.5) ? -0.1016 :
+                    (abs(v(vdd)-1.9) < 0.01 && abs(temper-70) < 0.5) ? -0.0648 :
+                    (abs(v(vdd)-1.7) < 0.01 && abs(temper-70) < 0.5) ? -0.0154 : 0)

* ---- AC inputs, vctrl and a current into the tail diode, in turn ---------------------
vctl   vctrl  lock  dc 0 ac 1
itail  0      xdut.rvbn  dc 0 ac 0

xdut vdd 0 inp inn outp outn ref iref trim3 trim2 trim1 trim0 test_en
+    code3 code2 code1 code0 az lead refbuf vctrl iblf vco buntune_plant

* The replica's tail current follows exp(vbn/nUT), so its small-signal part is
* proportional to v(rvbn): the transfer to rvbn holds every pole up to the tails.
.control
set num_threads=1

* A failed operating point falls back to a transient one that has not settled,
* so the run stops there.
op
foreach step 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  alter vramp dc = $step
  op
end
let vctrl_v = v(vctrl)
let itail_na = @m.xdut.xrep.xbias.xmd1.msky130_fd_pr__nfet_01v8[id]*1e9
let isink_na = @m.xdut.xrep.xbias.xmpass.msky130_fd_pr__nfet_01v8[id]*1e9
echo "vctrl_v = $&vctrl_v"
echo "tail_diode_na = $&itail_na"
if abs(itail_na - isink_na) > 0.01*isink_na
  echo "operating point not converged: tail diode and its pass device carry different currents"
  quit 1
end

* ---- vctrl to the tails and to the gate line -----------------------------------------
ac dec 40 10 1meg
let tail = v(xdut.rvbn)
let norm = mag(tail)/mag(tail[0])
let ph = (180/pi)*cph(tail) - (180/pi)*cph(tail)[0]
meas ac pole_hz when norm=0.7071 fall=1
let pole_khz = pole_hz/1000
echo "pole_khz = $&pole_khz"
meas ac phase_500_deg find ph at=500
meas ac phase_720_deg find ph at=720
meas ac phase_2k_deg find ph at=2k

* The gate line is a pole pair inside the follower's loop. Its -90 degree point
* gives the natural frequency and its peak the damping.
let line = v(xdut.xtrim.pd)
let linenorm = mag(line)/mag(line[0])
let lineph = (180/pi)*cph(line) - (180/pi)*cph(line)[0]
meas ac line_peak max linenorm
meas ac line_hz when lineph=-90
let line_peak_db = 20*log10(line_peak)
let line_natural_khz = line_hz/1000
echo "line_peak_db = $&line_peak_db"
echo "line_natural_khz = $&line_natural_khz"
let zeta = 1/sqrt(2)
if line_peak > 1
  let zeta = sqrt((1 - sqrt(1 - 1/line_peak^2))/2)
end
echo "line_damping = $&zeta"

* ---- Current into the tail diode: the gmc_bias node alone ----------------------------
alter vctl acmag = 0
alter itail acmag = 1n
ac dec 40 10 1meg
let node = v(xdut.rvbn)
let nodenorm = mag(node)/mag(node[0])
meas ac vbn_hz when nodenorm=0.7071 fall=1
let vbn_pole_khz = vbn_hz/1000
echo "vbn_pole_khz = $&vbn_pole_khz"
rusage all
.endc
.end
