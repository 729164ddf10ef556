* pfd and charge pump, net charge against phase error
* ----------------------------------------------------------------------------
* pll_charge.sp    Charge per reference edge against phase error
* ----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------
* Six copies run side by side, one per phase error, so one transient gives every
* point. A 10 us clock period keeps the run short. The charge per edge does not
* depend on the period apart from switch leakage, which is printed separately.
vsup   vdd  0    {vdd}
vref   ref  0    pulse(0 {vdd} 5u 1u 1u 4u 10u)
vvco0  vco0 0   pulse(0 {vdd} {5.475u+(-1u)} 50n 50n 4.95u 10u)
vvco1  vco1 0   pulse(0 {vdd} {5.475u+(-0.2u)} 50n 50n 4.95u 10u)
vvco2  vco2 0   pulse(0 {vdd} {5.475u+(-130n)} 50n 50n 4.95u 10u)
vvco3  vco3 0   pulse(0 {vdd} {5.475u+(-60n)} 50n 50n 4.95u 10u)
vvco4  vco4 0   pulse(0 {vdd} {5.475u+(0.2u)} 50n 50n 4.95u 10u)
vvco5  vco5 0   pulse(0 {vdd} {5.475u+(1u)} 50n 50n 4.95u 10u)

* ---- devices under test ----------------------------------------------------
* Copy 2 has its own supplies for the current figures.
vpfd   vddp 0    {vdd}
vpump  vddc 0    {vdd}
xpfd0  ref vco0 up0 upb0 dn0 dnb0 refbuf0 bias0 vdd 0 pfd
xpump0 up0 upb0 dn0 dnb0 vctrl0 bias0 vdd 0 chargepump
ibias0 bias0 0  10n
vctrl0 vctrl0 0  0.9
xpfd1  ref vco1 up1 upb1 dn1 dnb1 refbuf1 bias1 vdd 0 pfd
xpump1 up1 upb1 dn1 dnb1 vctrl1 bias1 vdd 0 chargepump
ibias1 bias1 0  10n
vctrl1 vctrl1 0  0.9
xpfd2  ref vco2 up2 upb2 dn2 dnb2 refbuf2 bias2 vddp 0 pfd
xpump2 up2 upb2 dn2 dnb2 vctrl2 bias2 vddc 0 chargepump
ibias2 bias2 0  10n
vctrl2 vctrl2 0  0.9
xpfd3  ref vco3 up3 upb3 dn3 dnb3 refbuf3 bias3 vdd 0 pfd
xpump3 up3 upb3 dn3 dnb3 vctrl3 bias3 vdd 0 chargepump
ibias3 bias3 0  10n
vctrl3 vctrl3 0  0.9
xpfd4  ref vco4 up4 upb4 dn4 dnb4 refbuf4 bias4 vdd 0 pfd
xpump4 up4 upb4 dn4 dnb4 vctrl4 bias4 vdd 0 chargepump
ibias4 bias4 0  10n
vctrl4 vctrl4 0  0.9
xpfd5  ref vco5 up5 upb5 dn5 dnb5 refbuf5 bias5 vdd 0 pfd
xpump5 up5 upb5 dn5 dnb5 vctrl5 bias5 vdd 0 chargepump
ibias5 bias5 0  10n
vctrl5 vctrl5 0  0.9

* estimated wire loads
cwire0a up0 0 2f
cwire0b upb0 0 2f
cwire0c dn0 0 2f
cwire0d dnb0 0 2f
cwire1a up1 0 2f
cwire1b upb1 0 2f
cwire1c dn1 0 2f
cwire1d dnb1 0 2f
cwire2a up2 0 2f
cwire2b upb2 0 2f
cwire2c dn2 0 2f
cwire2d dnb2 0 2f
cwire3a up3 0 2f
cwire3b upb3 0 2f
cwire3c dn3 0 2f
cwire3d dnb3 0 2f
cwire4a up4 0 2f
cwire4b upb4 0 2f
cwire4c dn4 0 2f
cwire4d dnb4 0 2f
cwire5a up5 0 2f
cwire5b upb5 0 2f
cwire5c dn5 0 2f
cwire5d dnb5 0 2f

* Charge sharing at the switches is a few fC, so the default tolerances give
* errors of the same size. These settings make the result repeatable to 0.1 fC.
.option reltol=1e-5 abstol=1e-14 chgtol=1e-18

.control
set num_threads=1

* The latches need a 1 ns maximum step, larger steps let them settle in the wrong state.
tran 1n 21u 0 1n

* charge over one period around the second edges
meas tran tref0 when v(refbuf0)=0.9 rise=2
meas tran tvco0 when v(vco0)=0.9 rise=2
meas tran q0 integ i(vctrl0) from=10.5u to=20.5u
let phase0 = (tvco0-tref0)*1e9
let charge0 = q0*1e15
echo "phase_ns_0 = $&phase0"
echo "charge_fc_0 = $&charge0"
meas tran tref1 when v(refbuf1)=0.9 rise=2
meas tran tvco1 when v(vco1)=0.9 rise=2
meas tran q1 integ i(vctrl1) from=10.5u to=20.5u
let phase1 = (tvco1-tref1)*1e9
let charge1 = q1*1e15
echo "phase_ns_1 = $&phase1"
echo "charge_fc_1 = $&charge1"
meas tran tref2 when v(refbuf2)=0.9 rise=2
meas tran tvco2 when v(vco2)=0.9 rise=2
meas tran q2 integ i(vctrl2) from=10.5u to=20.5u
let phase2 = (tvco2-tref2)*1e9
let charge2 = q2*1e15
echo "phase_ns_2 = $&phase2"
echo "charge_fc_2 = $&charge2"
meas tran tref3 when v(refbuf3)=0.9 rise=2
meas tran tvco3 when v(vco3)=0.9 rise=2
meas tran q3 integ i(vctrl3) from=10.5u to=20.5u
let phase3 = (tvco3-tref3)*1e9
let charge3 = q3*1e15
echo "phase_ns_3 = $&phase3"
echo "charge_fc_3 = $&charge3"
meas tran tref4 when v(refbuf4)=0.9 rise=2
meas tran tvco4 when v(vco4)=0.9 rise=2
meas tran q4 integ i(vctrl4) from=10.5u to=20.5u
let phase4 = (tvco4-tref4)*1e9
let charge4 = q4*1e15
echo "phase_ns_4 = $&phase4"
echo "charge_fc_4 = $&charge4"
meas tran tref5 when v(refbuf5)=0.9 rise=2
meas tran tvco5 when v(vco5)=0.9 rise=2
meas tran q5 integ i(vctrl5) from=10.5u to=20.5u
let phase5 = (tvco5-tref5)*1e9
let charge5 = q5*1e15
echo "phase_ns_5 = $&phase5"
echo "charge_fc_5 = $&charge5"

* pump currents from the slopes away from zero
let ich_up = (charge5-charge4)/(phase5-phase4)*1e3
let ich_dn = (charge1-charge0)/(phase1-phase0)*1e3
let mismatch = (ich_up/ich_dn - 1)*100
* charge at zero phase on each side, from the lines through the outer points
let offset_up = charge4 - ich_up*1e-3*phase4
let offset_dn = charge1 - ich_dn*1e-3*phase1
let gain_center = (charge3-charge2)/(phase3-phase2)*1e3
echo "ich_up_na = $&ich_up"
echo "ich_dn_na = $&ich_dn"
echo "ich_mismatch_pct = $&mismatch"
echo "offset_up_fc = $&offset_up"
echo "offset_dn_fc = $&offset_dn"
echo "center_gain_na = $&gain_center"

* currents and leakage
meas tran ipfd avg i(vpfd) from=10.5u to=20.5u
meas tran ipump avg i(vpump) from=10.5u to=20.5u
meas tran ileak avg i(vctrl2) from=12u to=14u
* The pfd draws charge per edge, so its figure is scaled to the 8 kHz reference.
let idd_pfd = -ipfd*10e-6*8e3*1e9
let idd_pump = -ipump*1e9
let leak = ileak*1e12
echo "idd_pfd_8khz_na = $&idd_pfd"
echo "idd_pump_na = $&idd_pump"
echo "leak_pa = $&leak"
.endc
.end
