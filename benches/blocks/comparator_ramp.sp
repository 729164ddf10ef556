* comparator clock mode from a supply ramp
* ----------------------------------------------------------------------------
* comparator_ramp.sp    Clock-mode start from a supply ramp
* ----------------------------------------------------------------------------

* ---- supply and bp common mode ---------------------------------------------
* The bp nodes follow the resonator's common mode, which the cmfb brings to
* about 1.1 V within half a millisecond of the supply.
.param amp=60m freq=8k
vdd    vdd  0    pwl(0 0 100u {vdd})
vbp    vbp  0    pwl(0 0 100u 0.6 500u 1.1)
ibias  bias 0    pwl(0 0 100u 10n)

* ---- replica sine from t = 0 ------------------------------------------------
vsp    inp  vbp  sin(0 {amp/2} {freq})
vsn    inn  vbp  sin(0 {-amp/2} {freq})

* ---- device under test -----------------------------------------------------
xdut   inp inn out bias 0 0 hold vdd 0 comparator
cload  out  0    5f

.control
set num_threads=1
save v(out) v(xdut.gp) v(xdut.gn) v(xdut.vcm) v(hold) v(xdut.pu)
tran 1u 8m 0 2u

* clean clock after the first millisecond: 36 periods of 125 us
meas tran t_first when v(out)=0.9 rise=2 from=1m
meas tran t_last when v(out)=0.9 rise=38 from=1m
let period_us = (t_last - t_first)/36*1e6
echo "period_us = $&period_us"

* input level against the comparator's own vcm
meas tran gp_1ms find v(xdut.gp) at=1m
meas tran gp_3ms find v(xdut.gp) at=3m
meas tran vcm_3ms find v(xdut.vcm) at=3m
meas tran gn_3ms find v(xdut.gn) at=3m
meas tran t_release when v(hold)=0.9 fall=last
meas tran t_start when v(xdut.pu)=0.6 rise=1
rusage all
.endc
.end
