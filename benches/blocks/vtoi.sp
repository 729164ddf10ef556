* ----------------------------------------------------------------------------
* vtoi.sp    V-to-I transfer, K_osc and tail headroom
* ----------------------------------------------------------------------------

* ---- Supply and reference ---------------------------------------------------
vdd      vdd 0 {vdd}
iref     vdd iref 20n

* ---- Control sweep ------------------------------------------------------------
* vctrl follows sweep * vdd, so one sweep from 0 to 1 covers 0 to vdd at every corner
vsweep   sweep 0 0
ectrl    vctrl 0 sweep 0 {vdd}

* ---- Consumer pins held at their diode levels ------------------------------------
vcmpv    vdd ib_cmpv 0.6
vcmpt    vdd ib_cmpt 0.6
vcp      vdd ib_cp   0.6
vlf      vdd ib_lf   0.6
vibf     vdd ibf     0.6
vibr     vdd ibr     0.6

* ---- Blocks -------------------------------------------------------------------
xbias    iref ib_cmpv ib_cmpt ib_cp ib_lf ib_fixed ib_taila ib_tailb vdd 0 bias
xvtoi    vctrl itot_out ib_fixed ib_taila ib_tailb vdd 0 vtoi
vitot    itot_out itot 0
xtrim    itot ibf ibr 0 0 0 0 0 0 0 0 0 vdd 0 trim_mirror

.control
set num_threads=1
dc vsweep 0 1 0.005

* ---- Transfer and K_osc --------------------------------------------------------
* K_osc = (f0 / itot) * d(itot)/d(vctrl) with f0 = 8 kHz at the lock current
let vc    = v(vctrl)
let itot  = i(vitot)
let slope = deriv(itot) / deriv(vc)
let kosc  = 8e3 / itot * slope
let tail_a = v(ib_taila)
let tail_b = v(ib_tailb)
let tail_min = tail_a
let k = 0
while k < length(tail_a)
  if tail_b[k] < tail_a[k]
    let tail_min[k] = tail_b[k]
  end
  let k = k + 1
end
setscale vc

meas dc itot_zero     find itot at=0
meas dc itot_045      find itot at=0.45
meas dc itot_090      find itot at=0.9
meas dc itot_135      find itot at=1.35
meas dc slope_min     min slope
meas dc vctrl_lock    when itot=80e-9
meas dc kosc_lock     find kosc when itot=80e-9
meas dc kosc_62       find kosc when itot=62e-9
meas dc kosc_106      find kosc when itot=106e-9
meas dc tail_lock     find tail_min when itot=80e-9
meas dc tail_worst    min tail_min from=0 to=1.35
meas dc supply_lock   find i(vdd) when itot=80e-9

* ---- Figures ----------------------------------------------------------------------
let itot_zero_na   = itot_zero * 1e9
let itot_045_na    = itot_045 * 1e9
let itot_lock_na   = itot_090 * 1e9
let itot_135_na    = itot_135 * 1e9
let slope_min_na   = slope_min * 1e9
let kosc_khz       = kosc_lock / 1e3
let kosc_62_khz    = kosc_62 / 1e3
let kosc_106_khz   = kosc_106 / 1e3
let supply_lock_na = -supply_lock * 1e9
echo "itot_zero_na = $&itot_zero_na"
echo "itot_045_na = $&itot_045_na"
echo "itot_lock_na = $&itot_lock_na"
echo "itot_135_na = $&itot_135_na"
echo "slope_min_na_per_v = $&slope_min_na"
echo "vctrl_lock_v = $&vctrl_lock"
echo "kosc_khz_per_v = $&kosc_khz"
echo "kosc_62na_khz_per_v = $&kosc_62_khz"
echo "kosc_106na_khz_per_v = $&kosc_106_khz"
echo "tail_vds_lock_v = $&tail_lock"
echo "tail_vds_min_v = $&tail_worst"
echo "supply_lock_na = $&supply_lock_na"
.endc
.end
