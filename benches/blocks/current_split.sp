* buntune current split: supply current of each block with vctrl at the lock
* ----------------------------------------------------------------------------
* current_split.sp    Supply current by block, normal mode
* ----------------------------------------------------------------------------

.include $ROOT/design/core.spice
.include $ROOT/design/biquad.spice
.include $ROOT/design/replica.spice

* vctrl at the nominal lock of tt (tuned bench), so every block carries its
* locked current; at other corners the figures hold at that vctrl. vctrl ramps
* with the supply, because a forced vctrl drove 45 uA into the unpowered loop
* filter and held the ramp to nanosecond steps. The reference runs and the
* tone is off.
.param vlock = 0.834

* ---- Supply, one ammeter a block ----------------------------------------------
vsup   vdd      0        pwl(0 0 100u {vdd})
vcore  vdd      vdd_core     0
vfilt  vdd      vdd_filter   0
vrepl  vdd      vdd_replica  0
vcmp   vdd      vdd_cmp      0
vloop  vdd      vdd_loop     0
vv2i   vdd      vdd_vtoi     0
vtrimd vdd      vdd_trim     0
vbiasd vdd      vdd_bias     0
iiref  0        iref     pwl(0 0 100u 20n)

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
vctl   vctrl    0  pwl(0 0 100u {vlock})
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

* The current is averaged over 4 to 5 ms, after the comparator's hold and the
* detector's start. The ammeters' sum is the macro's supply current.
.option klu method=gear
.control
set num_threads=1
save i(vcore) i(vfilt) i(vrepl) i(vcmp) i(vloop) i(vv2i) i(vtrimd) i(vbiasd) i(vsup)
tran 1u 5m 0 2u
meas tran core_na    avg i(vcore)  from=4m to=5m
meas tran filter_na  avg i(vfilt)  from=4m to=5m
meas tran replica_na avg i(vrepl)  from=4m to=5m
meas tran cmp_na     avg i(vcmp)   from=4m to=5m
meas tran loop_na    avg i(vloop)  from=4m to=5m
meas tran vtoi_na    avg i(vv2i)   from=4m to=5m
meas tran trim_na    avg i(vtrimd) from=4m to=5m
meas tran bias_na    avg i(vbiasd) from=4m to=5m
meas tran total_na   avg i(vsup)   from=4m to=5m
let scale = -1e9
let core_current_na    = core_na * scale
let filter_current_na  = filter_na * scale
let replica_current_na = replica_na * scale
let cmp_current_na     = cmp_na * scale
let loop_current_na    = loop_na * scale
let vtoi_current_na    = vtoi_na * scale
let trim_current_na    = trim_na * scale
let bias_current_na    = bias_na * scale
let total_current_na   = total_na * scale
echo "core_current_na = $&core_current_na"
echo "filter_current_na = $&filter_current_na"
echo "replica_current_na = $&replica_current_na"
echo "cmp_current_na = $&cmp_current_na"
echo "loop_current_na = $&loop_current_na"
echo "vtoi_current_na = $&vtoi_current_na"
echo "trim_current_na = $&trim_current_na"
echo "bias_current_na = $&bias_current_na"
echo "total_current_na = $&total_current_na"
rusage all
.endc
.end
