* buntune current split: supply current of each block with vctrl at the lock
* ----------------------------------------------------------------------------
* current_split.sp    Supply current by block, normal mode
* ----------------------------------------------------------------------------

.include $ROOT/design/core.spice
.include $ROOT/design/biquad.spice
.include $ROOT/design/replica.spice

* vctrl at the nominal lock of tt (tuned bench), so every block carries its
* locked current; at other corners the figures hold at that vctrl. The split is
* taken at the DC operating point, with the replica at rest and the clocks
* static. A 5 ms transient of this deck did not pass 20 us of its supply ramp in
* 30 minutes, while the system deck's own total is taken from its transient.
.param vlock = 0.834

* ---- Supply, one ammeter a block ----------------------------------------------
vsup   vdd      0        {vdd}
vcore  vdd      vdd_core     0
vfilt  vdd      vdd_filter   0
vrepl  vdd      vdd_replica  0
vcmp   vdd      vdd_cmp      0
vloop  vdd      vdd_loop     0
vv2i   vdd      vdd_vtoi     0
vtrimd vdd      vdd_trim     0
vbiasd vdd      vdd_bias     0
iiref  0        iref     20n

* ---- Pins -----------------------------------------------------------------------
vref   refsrc   0  pulse(0 {vdd} 62.5u 1u 1u 61.5u 125u)
rref   refsrc   ref  1k
ecm    cm       0  vdd 0 0.5
rinp   cm       inp  50k
rinn   cm       inn  50k
rt3    vdd      trim3    10k
rt2    trim2    0        10k
rt1    trim1    0        10k
rt0    trim0    0        10k
rten   test_en  0        10k
rc3    code3    0        100k
rc2    code2    0        100k
rc1    code1    0        100k
rc0    code0    0        100k
raz    az       0        100k
vctl   vctrl    0  {vlock}
cloadp outp     0  2p
cloadn outn     0  2p

* ---- Blocks, as in buntune_plant --------------------------------------------------
xcore outp outn flpp flpn fctlbp fctllp fvbn fvpc fvcm
+     rbp_p rbp_n rlpp rlpn rctlbp rctllp rvbn rvpc rvcm vdd_core 0 core
xbq   inp inn outp outn ibf flpp flpn fctlbp fctlbp fctllp fvbn fvpc fvcm vdd_filter 0 biquad
xrep  rbp_p rbp_n ibr rlpp rlpn rctlbp rctllp rvbn rvpc rvcm vdd_replica 0 replica
xcmpv rbp_p rbp_n vco ibcmpv 0 0 hold vdd_cmp 0 comparator
xcmpt outp outn lead ibcmpt test_en az holdt vdd_cmp 0 comparator
xpfd  ref vco hold up upb dn dnb refbuf run ibcp vdd_loop 0 pfd
xcp   up upb dn dnb vctrl ibcp vdd_loop 0 chargepump
xlf   vctrl iblf run vdd_loop 0 loopfilter
xv2i  vctrl itot ibfixed ibtaila ibtailb vdd_vtoi 0 vtoi
xtrim itot ibf ibr trim3 trim2 trim1 trim0 code3 code2 code1 code0 test_en vdd_trim 0 trim_mirror
xbias iref ibcmpv ibcmpt ibcp iblf ibfixed ibtaila ibtailb vdd_bias 0 bias

* ---- Wire loads, as in buntune_plant -----------------------------------------------
cwvco  vco    0 15f
cwref  refbuf 0 15f
cwup   up     0 5f
cwupb  upb    0 5f
cwdn   dn     0 5f
cwdnb  dnb    0 5f
cwctl  vctrl  0 10f
cwtot  itot   0 20f
cwibf  ibf    0 30f
cwibr  ibr    0 30f
cwlead lead   0 10f
cwhold hold   0 10f
cwrun  run    0 10f

.option klu
.control
set num_threads=1
op
* each ammeter carries its block's current from vdd, vsup the sum out of the supply
let scale = 1e9
let core_current_na    = i(vcore) * scale
let filter_current_na  = i(vfilt) * scale
let replica_current_na = i(vrepl) * scale
let cmp_current_na     = i(vcmp) * scale
let loop_current_na    = i(vloop) * scale
let vtoi_current_na    = i(vv2i) * scale
let trim_current_na    = i(vtrimd) * scale
let bias_current_na    = i(vbiasd) * scale
let total_current_na   = -i(vsup) * scale
echo "core_current_na = $&core_current_na"
echo "filter_current_na = $&filter_current_na"
echo "replica_current_na = $&replica_current_na"
echo "cmp_current_na = $&cmp_current_na"
echo "loop_current_na = $&loop_current_na"
echo "vtoi_current_na = $&vtoi_current_na"
echo "trim_current_na = $&trim_current_na"
echo "bias_current_na = $&bias_current_na"
echo "total_current_na = $&total_current_na"
.endc
.end
