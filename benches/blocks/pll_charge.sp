* pfd and charge pump, net charge against phase error
* ----------------------------------------------------------------------------
* pll_charge.sp    Charge per reference edge against phase error
* ----------------------------------------------------------------------------

.param period = 125u
.param tedge  = 60u

* ---- Clocks -----------------------------------------------------------------
* One reference and eight VCO clocks, one for each phase error (VCO edge minus
* reference edge), so one transient gives every point. The comparator's hold
* ends at 20 us, and six VCO edges with the reference edges let the detector
* count its start and clear. The seventh VCO edge carries the phase error, so
* every detector starts the measured period from its cleared state.
vsup   vdd   0  {vdd}
vhold  hold  0  pwl(0 {vdd} 20u {vdd} 21u 0)
vref   ref   0  pulse(0 {vdd} {tedge} 1u 1u {period/2-1u} {period})
vvco0  vco0  0  pwl(0 0 {tedge+0*period} 0 {tedge+0*period+50n} {vdd} {tedge+0*period+40u} {vdd} 
+ {tedge+0*period+40.05u} 0 {tedge+1*period} 0 {tedge+1*period+50n} {vdd} {tedge+1*period+40u} 
+ {vdd} {tedge+1*period+40.05u} 0 {tedge+2*period} 0 {tedge+2*period+50n} {vdd} 
+ {tedge+2*period+40u} {vdd} {tedge+2*period+40.05u} 0 {tedge+3*period} 0 {tedge+3*period+50n} 
+ {vdd} {tedge+3*period+40u} {vdd} {tedge+3*period+40.05u} 0 {tedge+4*period} 0 
+ {tedge+4*period+50n} {vdd} {tedge+4*period+40u} {vdd} {tedge+4*period+40.05u} 0 {tedge+5*period} 
+ 0 {tedge+5*period+50n} {vdd} {tedge+5*period+40u} {vdd} {tedge+5*period+40.05u} 0 
+ {tedge+6*period+-40u} 0 {tedge+6*period+-40u+50n} {vdd})
vvco1  vco1  0  pwl(0 0 {tedge+0*period} 0 {tedge+0*period+50n} {vdd} {tedge+0*period+40u} {vdd} 
+ {tedge+0*period+40.05u} 0 {tedge+1*period} 0 {tedge+1*period+50n} {vdd} {tedge+1*period+40u} 
+ {vdd} {tedge+1*period+40.05u} 0 {tedge+2*period} 0 {tedge+2*period+50n} {vdd} 
+ {tedge+2*period+40u} {vdd} {tedge+2*period+40.05u} 0 {tedge+3*period} 0 {tedge+3*period+50n} 
+ {vdd} {tedge+3*period+40u} {vdd} {tedge+3*period+40.05u} 0 {tedge+4*period} 0 
+ {tedge+4*period+50n} {vdd} {tedge+4*period+40u} {vdd} {tedge+4*period+40.05u} 0 {tedge+5*period} 
+ 0 {tedge+5*period+50n} {vdd} {tedge+5*period+40u} {vdd} {tedge+5*period+40.05u} 0 
+ {tedge+6*period+-10u} 0 {tedge+6*period+-10u+50n} {vdd})
vvco2  vco2  0  pwl(0 0 {tedge+0*period} 0 {tedge+0*period+50n} {vdd} {tedge+0*period+40u} {vdd} 
+ {tedge+0*period+40.05u} 0 {tedge+1*period} 0 {tedge+1*period+50n} {vdd} {tedge+1*period+40u} 
+ {vdd} {tedge+1*period+40.05u} 0 {tedge+2*period} 0 {tedge+2*period+50n} {vdd} 
+ {tedge+2*period+40u} {vdd} {tedge+2*period+40.05u} 0 {tedge+3*period} 0 {tedge+3*period+50n} 
+ {vdd} {tedge+3*period+40u} {vdd} {tedge+3*period+40.05u} 0 {tedge+4*period} 0 
+ {tedge+4*period+50n} {vdd} {tedge+4*period+40u} {vdd} {tedge+4*period+40.05u} 0 {tedge+5*period} 
+ 0 {tedge+5*period+50n} {vdd} {tedge+5*period+40u} {vdd} {tedge+5*period+40.05u} 0 
+ {tedge+6*period+-2u} 0 {tedge+6*period+-2u+50n} {vdd})
vvco3  vco3  0  pwl(0 0 {tedge+0*period} 0 {tedge+0*period+50n} {vdd} {tedge+0*period+40u} {vdd} 
+ {tedge+0*period+40.05u} 0 {tedge+1*period} 0 {tedge+1*period+50n} {vdd} {tedge+1*period+40u} 
+ {vdd} {tedge+1*period+40.05u} 0 {tedge+2*period} 0 {tedge+2*period+50n} {vdd} 
+ {tedge+2*period+40u} {vdd} {tedge+2*period+40.05u} 0 {tedge+3*period} 0 {tedge+3*period+50n} 
+ {vdd} {tedge+3*period+40u} {vdd} {tedge+3*period+40.05u} 0 {tedge+4*period} 0 
+ {tedge+4*period+50n} {vdd} {tedge+4*period+40u} {vdd} {tedge+4*period+40.05u} 0 {tedge+5*period} 
+ 0 {tedge+5*period+50n} {vdd} {tedge+5*period+40u} {vdd} {tedge+5*period+40.05u} 0 
+ {tedge+6*period+-0.5u} 0 {tedge+6*period+-0.5u+50n} {vdd})
vvco4  vco4  0  pwl(0 0 {tedge+0*period} 0 {tedge+0*period+50n} {vdd} {tedge+0*period+40u} {vdd} 
+ {tedge+0*period+40.05u} 0 {tedge+1*period} 0 {tedge+1*period+50n} {vdd} {tedge+1*period+40u} 
+ {vdd} {tedge+1*period+40.05u} 0 {tedge+2*period} 0 {tedge+2*period+50n} {vdd} 
+ {tedge+2*period+40u} {vdd} {tedge+2*period+40.05u} 0 {tedge+3*period} 0 {tedge+3*period+50n} 
+ {vdd} {tedge+3*period+40u} {vdd} {tedge+3*period+40.05u} 0 {tedge+4*period} 0 
+ {tedge+4*period+50n} {vdd} {tedge+4*period+40u} {vdd} {tedge+4*period+40.05u} 0 {tedge+5*period} 
+ 0 {tedge+5*period+50n} {vdd} {tedge+5*period+40u} {vdd} {tedge+5*period+40.05u} 0 
+ {tedge+6*period+0.5u} 0 {tedge+6*period+0.5u+50n} {vdd})
vvco5  vco5  0  pwl(0 0 {tedge+0*period} 0 {tedge+0*period+50n} {vdd} {tedge+0*period+40u} {vdd} 
+ {tedge+0*period+40.05u} 0 {tedge+1*period} 0 {tedge+1*period+50n} {vdd} {tedge+1*period+40u} 
+ {vdd} {tedge+1*period+40.05u} 0 {tedge+2*period} 0 {tedge+2*period+50n} {vdd} 
+ {tedge+2*period+40u} {vdd} {tedge+2*period+40.05u} 0 {tedge+3*period} 0 {tedge+3*period+50n} 
+ {vdd} {tedge+3*period+40u} {vdd} {tedge+3*period+40.05u} 0 {tedge+4*period} 0 
+ {tedge+4*period+50n} {vdd} {tedge+4*period+40u} {vdd} {tedge+4*period+40.05u} 0 {tedge+5*period} 
+ 0 {tedge+5*period+50n} {vdd} {tedge+5*period+40u} {vdd} {tedge+5*period+40.05u} 0 
+ {tedge+6*period+2u} 0 {tedge+6*period+2u+50n} {vdd})
vvco6  vco6  0  pwl(0 0 {tedge+0*period} 0 {tedge+0*period+50n} {vdd} {tedge+0*period+40u} {vdd} 
+ {tedge+0*period+40.05u} 0 {tedge+1*period} 0 {tedge+1*period+50n} {vdd} {tedge+1*period+40u} 
+ {vdd} {tedge+1*period+40.05u} 0 {tedge+2*period} 0 {tedge+2*period+50n} {vdd} 
+ {tedge+2*period+40u} {vdd} {tedge+2*period+40.05u} 0 {tedge+3*period} 0 {tedge+3*period+50n} 
+ {vdd} {tedge+3*period+40u} {vdd} {tedge+3*period+40.05u} 0 {tedge+4*period} 0 
+ {tedge+4*period+50n} {vdd} {tedge+4*period+40u} {vdd} {tedge+4*period+40.05u} 0 {tedge+5*period} 
+ 0 {tedge+5*period+50n} {vdd} {tedge+5*period+40u} {vdd} {tedge+5*period+40.05u} 0 
+ {tedge+6*period+10u} 0 {tedge+6*period+10u+50n} {vdd})
vvco7  vco7  0  pwl(0 0 {tedge+0*period} 0 {tedge+0*period+50n} {vdd} {tedge+0*period+40u} {vdd} 
+ {tedge+0*period+40.05u} 0 {tedge+1*period} 0 {tedge+1*period+50n} {vdd} {tedge+1*period+40u} 
+ {vdd} {tedge+1*period+40.05u} 0 {tedge+2*period} 0 {tedge+2*period+50n} {vdd} 
+ {tedge+2*period+40u} {vdd} {tedge+2*period+40.05u} 0 {tedge+3*period} 0 {tedge+3*period+50n} 
+ {vdd} {tedge+3*period+40u} {vdd} {tedge+3*period+40.05u} 0 {tedge+4*period} 0 
+ {tedge+4*period+50n} {vdd} {tedge+4*period+40u} {vdd} {tedge+4*period+40.05u} 0 {tedge+5*period} 
+ 0 {tedge+5*period+50n} {vdd} {tedge+5*period+40u} {vdd} {tedge+5*period+40.05u} 0 
+ {tedge+6*period+40u} 0 {tedge+6*period+40u+50n} {vdd})

* ---- Detectors and pumps ------------------------------------------------------
* Each pump drives 100 pF, so the charge is read as a voltage step that the
* simulator integrates itself. Copy 5 has its own supply for the current figure.
.subckt cell vco out vbp vdd ref hold
xpfd   ref vco hold up upb dn dnb refbuf run vbp vdd 0 pfd
xpump  up upb dn dnb out vbp vdd 0 chargepump
cwa    up   0 2f
cwb    upb  0 2f
cwc    dn   0 2f
cwd    dnb  0 2f
cload  out  0 100p
.ends cell

vpfd   vddp  0  {vdd}
x0     vco0  out0 bias0 vdd  ref hold cell
x1     vco1  out1 bias1 vdd  ref hold cell
x2     vco2  out2 bias2 vdd  ref hold cell
x3     vco3  out3 bias3 vdd  ref hold cell
x4     vco4  out4 bias4 vdd  ref hold cell
x5     vco5  out5 bias5 vddp ref hold cell
x6     vco6  out6 bias6 vdd  ref hold cell
x7     vco7  out7 bias7 vdd  ref hold cell
ib0    bias0 0  10n
ib1    bias1 0  10n
ib2    bias2 0  10n
ib3    bias3 0  10n
ib4    bias4 0  10n
ib5    bias5 0  10n
ib6    bias6 0  10n
ib7    bias7 0  10n
.ic v(out0)=0.9 v(out1)=0.9 v(out2)=0.9 v(out3)=0.9 v(out4)=0.9 v(out5)=0.9 v(out6)=0.9 v(out7)=0.9

* ---- Static pump currents ------------------------------------------------------
* up held on in one pump and down in the other, read by operating points
vhi    hi    0  {vdd}
xpu    hi 0 0 hi vup  biasu vdd 0 chargepump
xpd    0 hi hi 0 vdown biasd vdd 0 chargepump
vup    vup   0  0.9
vdown  vdown 0  0.9
ibu    biasu 0  10n
ibd    biasd 0  10n

* The system deck's own step control and integration, so the latch sequence is
* checked as that deck runs it.
.option klu method=gear
.control
set num_threads=1
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(ref)
+ v(vco2) v(vco5) v(x2.up) v(x2.dn) v(x5.up) v(x5.dn) v(x0.run) v(x0.xpfd.count)
+ i(vpfd) i(vup) i(vdown)
tran 1u 875u 0 2u
rusage all

* ---- VCO edges counted before the detector starts ----
meas tran t_run when v(x0.run)=0.9 rise=1
let start_edges = floor((t_run - 60u)/125u) + 1
echo "start_edges = $&start_edges"

* ---- charge over the seventh period ----
let cload = 100e-12
meas tran v0a find v(out0) at=747.5u
meas tran v0b find v(out0) at=872.5u
meas tran v1a find v(out1) at=747.5u
meas tran v1b find v(out1) at=872.5u
meas tran v2a find v(out2) at=747.5u
meas tran v2b find v(out2) at=872.5u
meas tran v3a find v(out3) at=747.5u
meas tran v3b find v(out3) at=872.5u
meas tran v4a find v(out4) at=747.5u
meas tran v4b find v(out4) at=872.5u
meas tran v5a find v(out5) at=747.5u
meas tran v5b find v(out5) at=872.5u
meas tran v6a find v(out6) at=747.5u
meas tran v6b find v(out6) at=872.5u
meas tran v7a find v(out7) at=747.5u
meas tran v7b find v(out7) at=872.5u
let q0 = (v0b-v0a)*cload*1e15
let q1 = (v1b-v1a)*cload*1e15
let q2 = (v2b-v2a)*cload*1e15
let q3 = (v3b-v3a)*cload*1e15
let q4 = (v4b-v4a)*cload*1e15
let q5 = (v5b-v5a)*cload*1e15
let q6 = (v6b-v6a)*cload*1e15
let q7 = (v7b-v7a)*cload*1e15
echo "charge_fc_m40us = $&q0"
echo "charge_fc_m10us = $&q1"
echo "charge_fc_m2us = $&q2"
echo "charge_fc_m0p5us = $&q3"
echo "charge_fc_p0p5us = $&q4"
echo "charge_fc_p2us = $&q5"
echo "charge_fc_p10us = $&q6"
echo "charge_fc_p40us = $&q7"

* ---- gain on each side, from the outer points ----
let gain_up = (q7-q6)/30
let gain_dn = (q1-q0)/30
let gain_center = (q4-q3)/1
echo "gain_up_na = $&gain_up"
echo "gain_dn_na = $&gain_dn"
echo "gain_center_na = $&gain_center"

* ---- static currents, vctrl 0.6 to 1.2 V ----
set index = 0
foreach v 0.6 0.9 1.2
  alter vup dc = $v
  alter vdown dc = $v
  op
  let ich_up = i(vup)*1e9
  let ich_dn = -i(vdown)*1e9
  let mismatch = (ich_up/ich_dn - 1)*100
  echo "vctrl_v_$index = $v"
  echo "ich_up_na_$index = $&ich_up"
  echo "ich_dn_na_$index = $&ich_dn"
  echo "ich_mismatch_pct_$index = $&mismatch"
  let next = $index + 1
  set index = "$&next"
end
setplot tran1

* ---- pulse widths at +-2 us ----
meas tran uprise2 when v(x2.up)=0.9 td=747.5u rise=1
meas tran upfall2 when v(x2.up)=0.9 td=747.5u fall=1
meas tran dnrise2 when v(x2.dn)=0.9 td=747.5u rise=1
meas tran dnfall2 when v(x2.dn)=0.9 td=747.5u fall=1
meas tran uprise5 when v(x5.up)=0.9 td=747.5u rise=1
meas tran upfall5 when v(x5.up)=0.9 td=747.5u fall=1
meas tran dnrise5 when v(x5.dn)=0.9 td=747.5u rise=1
meas tran dnfall5 when v(x5.dn)=0.9 td=747.5u fall=1
let upw_m2 = (upfall2-uprise2)*1e6
let dnw_m2 = (dnfall2-dnrise2)*1e6
let upw_p2 = (upfall5-uprise5)*1e6
let dnw_p2 = (dnfall5-dnrise5)*1e6
echo "up_width_us_m2us = $&upw_m2"
echo "dn_width_us_m2us = $&dnw_m2"
echo "up_width_us_p2us = $&upw_p2"
echo "dn_width_us_p2us = $&dnw_p2"

* ---- detector and pump supply current at the 8 kHz clock ----
meas tran ipfd avg i(vpfd) from=747.5u to=872.5u
let idd_pfd = -ipfd*1e9
echo "idd_pfd_pump_na = $&idd_pfd"

* ---- pump leakage with both switches off ----
meas tran l2a find v(out2) at=728u
meas tran l2b find v(out2) at=745u
let leak = (l2b-l2a)*cload/17e-6*1e12
echo "leak_pa = $&leak"
.endc
.end
