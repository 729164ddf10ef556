* buntune noise: input-referred noise at 8 kHz, an estimate from .noise
* ----------------------------------------------------------------------------
* noise.sp    Input-referred noise of the tuned filter
* ----------------------------------------------------------------------------
* .noise linearises every block at its operating point, so the clocked parts
* (comparators, PFD, pump) add no noise here. The figure is an estimate.

.include $ROOT/design/core.spice
.include $ROOT/design/biquad.spice
.include $ROOT/design/replica.spice
.include $ROOT/design/buntune.spice

* ---- Supply, reference current and clock at rest ---------------------------------
vsup   vdd  0  {vdd}
iiref  0    iref  20n
vref   ref  0  0

* ---- Differential input, 50 kohm in each leg ---------------------------------------
ecm    cm     0  vdd 0 0.5
vcmn   srcn   cm  0
vdiff  srcp   srcn  dc 0 ac 1
rinp   srcp   inp  50k
rinn   srcn   inn  50k

* ---- Code 8, normal mode -----------------------------------------------------------
vt3    trim3  0  {vdd}
vt2    trim2  0  0
vt1    trim1  0  0
vt0    trim0  0  0
vten   test_en 0 0
vc3    code3  0  0
vc2    code2  0  0
vc1    code1  0  0
vc0    code0  0  0
vaz    az     0  0

* ---- Control voltage and loads -------------------------------------------------------
vctl   vctrl  0  dc 0.9
cloadp outp   0  2p
cloadn outn   0  2p

xdut vdd 0 inp inn outp outn ref iref trim3 trim2 trim1 trim0 test_en
+    code3 code2 code1 code0 az lead refbuf vctrl iblf vco buntune_plant

.control
set num_threads=1

* tune the filter itself to 8 kHz: secant on the output phase at 8 kHz
let volts = vector(2)
let phase = vector(2)
let iteration = 0
let next = 0
let v = 0
let k = 0
let volts[0] = 0.8
let volts[1] = 1.0
let k = 0
while k < 2
  let v = volts[k]
  alter vctl dc = $&v
  ac lin 1 8k 8k
  let phase[k] = cph(v(outp) - v(outn))
  let k = k + 1
end
let iteration = 0
while iteration < 8
  let next = volts[1] - phase[1] * (volts[1] - volts[0]) / (phase[1] - phase[0])
  let volts[0] = volts[1]
  let phase[0] = phase[1]
  let volts[1] = next
  alter vctl dc = $&next
  ac lin 1 8k 8k
  let phase[1] = cph(v(outp) - v(outn))
  if abs(phase[1]) < 1e-4
    break
  end
  let iteration = iteration + 1
end
let vtuned = volts[1]
let phtuned = phase[1]
echo "tuned_vctrl_v = $&vtuned"
echo "tuned_phase_rad = $&phtuned"

* ---- Noise method (tests/test_noise.py runs these lines on a known network) ----------
* inoise_spectrum and onoise_spectrum are densities in V/rtHz already: no root is taken.
noise v(outp,outn) vdiff lin 1 8k 8k
setplot
let nv = inoise_spectrum * 1e9
let ov = onoise_spectrum * 1e9
echo "output_noise_nv = $&ov"
echo "input_noise_nv = $&nv"
echo "input_noise_nv is an estimate from .noise: the clocked blocks add no noise in it"
rusage all
.endc
.end
