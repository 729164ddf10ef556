* loop filter, transconductor resistance and current
* ----------------------------------------------------------------------------
* loopfilter_r.sp    Lead-lag resistor value and linearity
* ----------------------------------------------------------------------------

.param vc=0.9 step=0.05
vdd    vdd   0   {vdd}
ibias  bias  0   10n
vctrl  vctrl 0   dc {vc} ac 1 pwl(0 {vc} 100u {vc} 100.1u {vc+step})
xdut   vctrl bias vdd vdd 0 loopfilter

* ---- Preset from a supply ramp, released at 2 ms ------------------------------
* A copy on its own supply, with vctrl left to the filter and the pump's off
* switches, so its idle current stays out of the figure above.
vddp   vddp  0   pwl(0 0 100u {vdd})
ibiasp biasp 0   pwl(0 0 100u 10n)
vrun   run   0   pwl(0 0 2m 0 2.001m {vdd})
xpre   vctrlp biasp run vddp 0 loopfilter
cwire  vctrlp 0  10f

.control
set num_threads=1

* small signal
* Above 2 kHz C1 is a short against R, so the real part of the admittance is 1/R.
ac lin 3 2k 10k
let rsmall = 1/real(-i(vctrl))/1e6
meas ac r_mohm find rsmall at=6k
echo "r_mohm = $&r_mohm"

* large signal, chord over a step on vctrl
* The 0.6 V steps ask for more current than the tail can give, so their
* current is the transconductor's capacity in each direction.
set index = 0
foreach s -0.6 -0.2 -0.05 0.05 0.2 0.6
  alterparam step = $s
  reset
  tran 0.05u 104u 0 0.05u
  meas tran ibefore find i(vctrl) at=99u
  meas tran iafter find i(vctrl) at=103u
  meas tran iidle avg i(vdd) from=50u to=99u
  meas tran vrest find v(xdut.rnode) at=99u
  let chord = $s/(ibefore-iafter)/1e6
  let istep = (ibefore-iafter)*1e9
  echo "step_v_$index = $s"
  echo "r_chord_mohm_$index = $&chord"
  echo "i_step_na_$index = $&istep"
  let next = $index + 1
  set index = "$&next"
end
let idd = -iidle*1e9
echo "idd_na = $&idd"
echo "rnode_rest_v = $&vrest"

* ---- preset level, C1's voltage and drift after the release ----
tran 2u 4m 0 2u
meas tran vpreset find v(vctrlp) at=1.99m
meas tran vmid find v(xpre.mid) at=1.99m
meas tran vrn find v(xpre.rnode) at=1.99m
meas tran vref find v(xpre.vref) at=1.99m
meas tran vafter find v(vctrlp) at=4m
meas tran ipreset avg i(vddp) from=1.5m to=1.99m
meas tran ireleased avg i(vddp) from=3.5m to=4m
let drift = (vafter - vpreset)*1e3
let ipre = -ipreset*1e9
let irel = -ireleased*1e9
echo "preset_vctrl_v = $&vpreset"
let vc1 = vpreset - vrn
echo "preset_c1_v = $&vc1"
echo "preset_drift_mv = $&drift"
echo "preset_idd_na = $&ipre"
echo "released_idd_na = $&irel"
.endc
.end
