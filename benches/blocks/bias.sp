* ----------------------------------------------------------------------------
* bias.sp    Bias currents from the 20 nA reference
* ----------------------------------------------------------------------------

* ---- Supply and reference ---------------------------------------------------
vdd      vdd 0 {vdd}
iref     vdd iref 20n

* ---- Loads at their consumers' pin levels -----------------------------------------
* pfet diode pins near vdd-0.6 V, the vtoi fold near vdd-0.95 V, the pair sources near 0.42 V
vcmpv    vdd ib_cmpv  0.6
vcmpt    vdd ib_cmpt  0.6
vcp      vdd ib_cp    0.6
vlf      vdd ib_lf    0.6
vfixed   vdd ib_fixed 0.95
vtaila   ib_taila 0 0.42
vtailb   ib_tailb 0 0.42

xbias    iref ib_cmpv ib_cmpt ib_cp ib_lf ib_fixed ib_taila ib_tailb vdd 0 bias

.control
set num_threads=1
op

* ---- Figures ----------------------------------------------------------------------
let cmpv_na  = i(vcmpv) * 1e9
let cmpt_na  = i(vcmpt) * 1e9
let cp_na    = i(vcp) * 1e9
let lf_na    = i(vlf) * 1e9
let fixed_na = i(vfixed) * 1e9
let taila_na = -i(vtaila) * 1e9
let tailb_na = -i(vtailb) * 1e9
let total_na = cmpv_na + cmpt_na + cp_na + lf_na + fixed_na + taila_na + tailb_na
let iref_v   = v(iref)
echo "ib_cmpv_na = $&cmpv_na"
echo "ib_cmpt_na = $&cmpt_na"
echo "ib_cp_na = $&cp_na"
echo "ib_lf_na = $&lf_na"
echo "ib_fixed_na = $&fixed_na"
echo "ib_taila_na = $&taila_na"
echo "ib_tailb_na = $&tailb_na"
echo "bias_total_na = $&total_na"
echo "iref_pin_v = $&iref_v"

* ---- Output swing of one 10 nA pin -----------------------------------------------
* from vdd-0.5 V to vdd-0.7 V, the range of the consumers' pfet diodes
alter vcmpv dc = 0.5
op
let upper = i(vcmpv)
set upper = "$&upper"
alter vcmpv dc = 0.7
op
let swing_pct = 100 * (i(vcmpv) - $upper) / $upper
echo "ib_cmpv_change_pct = $&swing_pct"
.endc
.end
