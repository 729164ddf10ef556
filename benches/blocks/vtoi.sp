* ----------------------------------------------------------------------------
* vtoi.sp    V-to-I span, K_osc at the lock points, headroom
* ----------------------------------------------------------------------------

* ---- Supply and reference ---------------------------------------------------
vdd      vdd  0 {vdd}
vddv     vddv 0 {vdd}
iref     vdd iref 20n

* ---- Control sweep ------------------------------------------------------------
vctl     vctrl 0 dc 0 ac 1

* ---- Consumer pins held at their diode levels ------------------------------------
vcmpv    vdd ib_cmpv 0.6
vcmpt    vdd ib_cmpt 0.6
vcp      vdd ib_cp   0.6
vlf      vdd ib_lf   0.6
vibf     vdd ibf     0.6
vibr     vdd ibr     0.6

* ---- Blocks -------------------------------------------------------------------
* The V-to-I has a supply source of its own, so its current is read alone.
xbias    iref ib_cmpv ib_cmpt ib_cp ib_lf ib_fixed ib_taila ib_tailb vdd 0 bias
xvtoi    vctrl itot_out ib_fixed ib_taila ib_tailb vddv 0 vtoi
vitot    itot_out itot 0
xtrim    itot ibf ibr 0 0 0 0 0 0 0 0 0 vdd 0 trim_mirror

.control
set num_threads=1

* ---- Nominal current and lock points ----------------------------------------------
* itot that puts the replica at 8 kHz at tt, 27 C, 1.8 V (tuned bench, vctrl = 0.834 V).
* The lock points of every corner, mismatch included, lie at 0.78 to 1.31 of it.
let nominal = 106.7e-9
let lock_low  = 0.78 * nominal
let lock_high = 1.31 * nominal

save v(vctrl) i(vitot) i(vddv) v(vdd) v(ib_fixed) v(ib_taila) v(ib_tailb) v(itot)
+    @m.xvtoi.xinput.msky130_fd_pr__nfet_01v8[id] @m.xvtoi.xrefside.msky130_fd_pr__nfet_01v8[id]
dc vctl 0 1.5 0.005

* ---- Transfer, steering and K_osc ---------------------------------------------------
* K_osc here is 8 kHz times the relative slope of itot, as if the replica's frequency
* were proportional to itot. The replica grows more slowly than its current (about
* itot^0.8), so the tuning bench reads 0.75 to 0.82 of this figure at the lock.
let vc       = v(vctrl)
let current  = i(vitot)
let input    = @m.xvtoi.xinput.msky130_fd_pr__nfet_01v8[id]
let steering = input / (input + @m.xvtoi.xrefside.msky130_fd_pr__nfet_01v8[id])
let kosc     = 8e3 * deriv(current) / deriv(vc) / current
let supply   = -i(vddv)
let tail_min = v(ib_taila)
let k = 0
while k < length(tail_min)
  if v(ib_tailb)[k] < tail_min[k]
    let tail_min[k] = v(ib_tailb)[k]
  end
  let k = k + 1
end
let input_vds = v(ib_fixed) - v(ib_taila)
let copy_vsd  = v(vdd) - v(itot)
setscale vc

meas dc itot_030     find current at=0.3
meas dc itot_085     find current at=0.85
meas dc itot_140     find current at=1.4
meas dc vctrl_lock   when current=$&nominal
meas dc vctrl_low    when current=$&lock_low
meas dc vctrl_high   when current=$&lock_high
meas dc kosc_low     find kosc when current=$&lock_low
meas dc kosc_lock    find kosc when current=$&nominal
meas dc kosc_high    find kosc when current=$&lock_high
meas dc steer_low    find steering when current=$&lock_low
meas dc steer_high   find steering when current=$&lock_high
meas dc tail_low     min tail_min from=$&vctrl_low to=$&vctrl_high
meas dc supply_lock  find supply when current=$&nominal
meas dc input_vds_140 find input_vds at=1.4
meas dc copy_vsd_140 find copy_vsd at=1.4

* ---- Figures ----------------------------------------------------------------------
let itot_030_na       = itot_030 * 1e9
let itot_085_na       = itot_085 * 1e9
let itot_140_na       = itot_140 * 1e9
let span_low          = itot_030 / nominal
let span_high         = itot_140 / nominal
let kosc_low_khz      = kosc_low / 1e3
let kosc_lock_khz     = kosc_lock / 1e3
let kosc_high_khz     = kosc_high / 1e3
let steer_low_pct     = 100 * steer_low
let steer_high_pct    = 100 * steer_high
let supply_lock_na    = supply_lock * 1e9
echo "itot_030_na = $&itot_030_na"
echo "itot_085_na = $&itot_085_na"
echo "itot_140_na = $&itot_140_na"
echo "span_low_ratio = $&span_low"
echo "span_high_ratio = $&span_high"
echo "vctrl_lock_v = $&vctrl_lock"
echo "vctrl_lock_low_v = $&vctrl_low"
echo "vctrl_lock_high_v = $&vctrl_high"
echo "kosc_lock_low_khz_per_v = $&kosc_low_khz"
echo "kosc_lock_khz_per_v = $&kosc_lock_khz"
echo "kosc_lock_high_khz_per_v = $&kosc_high_khz"
echo "steering_lock_low_pct = $&steer_low_pct"
echo "steering_lock_high_pct = $&steer_high_pct"
echo "tail_vds_lock_min_v = $&tail_low"
echo "input_vds_140_v = $&input_vds_140"
echo "copy_vsd_140_v = $&copy_vsd_140"
echo "supply_lock_na = $&supply_lock_na"

* ---- Small signal at the nominal lock ---------------------------------------------
* The follower's node on the degeneration gates puts a pole-zero pair near 10 kHz
* into the transfer, a phase lag that the loop's margin must carry.
alter vctl dc = $&vctrl_lock
ac dec 40 100 1meg
let response  = i(vitot) / i(vitot)[0]
let phase_deg = (180 / pi) * cph(i(vitot))
let level     = mag(response)
meas ac phase_720   find phase_deg at=720
meas ac phase_2k    find phase_deg at=2k
meas ac level_10k   find level at=10k
echo "phase_720_deg = $&phase_720"
echo "phase_2k_deg = $&phase_2k"
echo "level_10k_ratio = $&level_10k"
.endc
.end
