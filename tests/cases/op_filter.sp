* operating point cases: a stand-in for the plant's filter and trim nodes
* ----------------------------------------------------------------------------
* op_filter.sp    Filter nodes at their reference, or clamped off it
* ----------------------------------------------------------------------------

* ---- Sources the plant sets ------------------------------------------------------
vsup    vdd     0  pwl(0 1.8 1e-4 1.8)
iiref   0       iref  pwl(0 2e-8 1e-4 2e-8)
riref   iref    0  1meg
vref    ref     0  pulse(0 1.8 62.5u 1u 1u 61.5u 125u)
rref    ref     0  1meg
vtone   tone    0  dc 0 sin(0 0 8k 62.5u 0 0)
rtone   tone    0  1meg
vctl    vctrl   0  dc 0.9
rctl    vctrl   0  1meg
vtrim3  trim3   0  dc 0
vtrim2  trim2   0  dc 0
vtrim1  trim1   0  dc 0
vtrim0  trim0   0  dc 0
vtest_en test_en 0 dc 0
vcode3  code3   0  dc 0
vcode2  code2   0  dc 0
vcode1  code1   0  dc 0
vcode0  code0   0  dc 0
vaz     az      0  dc 0

* ---- Filter nodes and bias currents ---------------------------------------------
* ibf and ibr each 80 nA, so the ratio is 1 at code 8
xdut vdd 0 outp outn probe
ibf  vdd bf  80n
rbf  bf  0   1meg
ibr  vdd br  80n
rbr  br  0   1meg

.subckt probe vdd vss outp outn
rva   vdd  fvcm 1k
rvb   fvcm vss  1k
rop   fvcm outp 1g
ron   fvcm outn 1g
rlp   fvcm flpp 1g
rln   fvcm flpn 1g
* the clamp holds outp 0.36 V below the reference, as a railed CMFB would
vclamp clamp vss dc 0
dclamp outp clamp dmod
.model dmod d is=1e-14
.ends probe
.end
