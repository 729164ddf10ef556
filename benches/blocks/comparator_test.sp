* comparator test path, decision delay and offset after autozero
* ----------------------------------------------------------------------------
* comparator_test.sp    Test-mode delay, offset and current
* ----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------
* The bp node is modelled as a Norton source into 0.5 Mohm and 12 pF per side,
* so the comparator's own load acts on the node as it would on the filter.
.param amp=50m freq=8k
.param idrive={amp/2*sqrt(4e-12+(6.2832*freq*12p)**2)}
vdd    vdd  0    {vdd}
vbp    vbp  0    0.9
ipos   0    inp  sin(0 {idrive} {freq})
ineg   ref  0    sin(0 {idrive} {freq})
vsense ref  0    0
fneg   0    inn  vsense 1
rpos   inp  vbp  0.5meg
cpos   inp  vbp  12p
rneg   inn  vbp  0.5meg
cneg   inn  vbp  12p

* ---- bias and controls -----------------------------------------------------
ibias  bias 0    10n
vtest  ten  0    pwl(0 0 1u 0 2u {vdd})
vaz    az   0    pwl(0 0 1u 0 2u {vdd} 250u {vdd} 251u 0)

* ---- device under test -----------------------------------------------------
xdut   inp inn out bias ten az hold vdd 0 comparator
cload  out  0    5f

.control
set num_threads=1
tran 5n 520u 0 10n

* delays from the pin zero crossings, 50 us after autozero ends
meas tran xr when v(inp)=v(inn) rise=1 td=300u
meas tran orise when v(out)=0.9 rise=1 td=300u
meas tran xf when v(inp)=v(inn) fall=1 td=300u
meas tran ofall when v(out)=0.9 fall=1 td=300u
meas tran itest avg i(vdd) from=300u to=500u

* A residual offset advances one edge and retards the other by the same time.
let rise_ns = (orise - xr)*1e9
let fall_ns = (ofall - xf)*1e9
let slope_mv_per_ns = 2*3.14159265*8e3*50e-3*1e-6
let offset = (rise_ns - fall_ns)/2*slope_mv_per_ns
let idd = -itest*1e6

* A DC difference between gp and gn comes from the coupling network and is
* not seen while the fast pair is held at vcm, so it is split out here.
meas tran gpavg avg v(xdut.gp) from=375u to=500u
meas tran gnavg avg v(xdut.gn) from=375u to=500u
let coupling = (gnavg - gpavg)*1e3
let path = offset - coupling
echo "delay_rise_ns = $&rise_ns"
echo "delay_fall_ns = $&fall_ns"
echo "offset_mv = $&offset"
echo "idd_test_ua = $&idd"
echo "coupling_offset_mv = $&coupling"
echo "path_offset_mv = $&path"
.endc
.end
