* operating point cases: a stand-in for the filter's common-mode nodes
* ----------------------------------------------------------------------------
* op_filter.sp    Filter nodes at their reference, or clamped off it
* ----------------------------------------------------------------------------

vdd  vdd 0 1.8
xdut vdd 0 outp outn probe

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
