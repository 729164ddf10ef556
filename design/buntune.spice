* ----------------------------------------------------------------------------
* buntune.spice    Top level: filter, tuning loop and trim
* ----------------------------------------------------------------------------

* ============================================================================
* Plant: the whole loop, with vctrl a pin so benches can drive it
* ============================================================================
.subckt buntune_plant vdd vss inp inn outp outn ref iref trim3 trim2 trim1 trim0
+ test_en code3 code2 code1 code0 az lead refbuf vctrl iblf vco

* filter and replica resonators
xcore outp outn flpp flpn fctlbp fctllp fvbn fvpc fvcm
+     rbp_p rbp_n rlpp rlpn rctlbp rctllp rvbn rvpc rvcm vdd vss core
* gm1's loads take the bp control line through their own port (ctlbpo), so
* the common-mode bench can open that loop at the biquad's pins.
xbq   inp inn outp outn ibf flpp flpn fctlbp fctlbp fctllp fvbn fvpc fvcm vdd vss biquad
xrep  rbp_p rbp_n ibr rlpp rlpn rctlbp rctllp rvbn rvpc rvcm vdd vss replica

* comparators, VCO and test instances
xcmpv rbp_p rbp_n vco ibcmpv vss vss hold vdd vss comparator
xcmpt outp outn lead ibcmpt test_en az holdt vdd vss comparator

* phase detector, pump and loop filter
* The loop filter sits in the plant because its preset is released by the
* detector's run. A bench that forces vctrl simply overrides it.
xpfd  ref vco hold up upb dn dnb refbuf run ibcp vdd vss pfd
xcp   up upb dn dnb vctrl ibcp vdd vss chargepump
xlf   vctrl iblf run vdd vss loopfilter

* control current, trim and bias
xv2i  vctrl itot ibfixed ibtaila ibtailb vdd vss vtoi
xtrim itot ibf ibr trim3 trim2 trim1 trim0 code3 code2 code1 code0 test_en vdd vss trim_mirror
xbias iref ibcmpv ibcmpt ibcp iblf ibfixed ibtaila ibtailb vdd vss bias

* wire loads, estimated
cwvco  vco    vss 15f
cwref  refbuf vss 15f
cwup   up     vss 5f
cwupb  upb    vss 5f
cwdn   dn     vss 5f
cwdnb  dnb    vss 5f
cwctl  vctrl  vss 10f
cwtot  itot   vss 20f
cwibf  ibf    vss 30f
cwibr  ibr    vss 30f
cwlead lead   vss 10f
cwhold hold   vss 10f
cwrun  run    vss 10f
.ends buntune_plant

* ============================================================================
* Macro
* ============================================================================
* The analog macro as the system bench simulates it. The search logic's
* outputs (code3..0, done and the test comparator's autozero) are pulled low by
* nfets, which is what the logic drives while test_en holds it in reset. The
* macro with the logic in place is buntune_search below.
.subckt buntune vdd vss inp inn outp outn ref iref trim3 trim2 trim1 trim0
+ test_en code3 code2 code1 code0 done

xplant vdd vss inp inn outp outn ref iref trim3 trim2 trim1 trim0
+      test_en code3 code2 code1 code0 az lead refbuf vctrl iblf vco buntune_plant

* outputs of the search logic, held low
xtie0  code0 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie1  code1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie2  code2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie3  code3 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtiez  az    vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtied  done  vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends buntune

* ============================================================================
* Macro with the search logic
* ============================================================================
* The same macro with sar_trim driving code3..0, done and az where buntune
* ties them low. sar_trim runs in d_cosim; its .model is the bench's own,
* since it names the compiled logic.
.subckt buntune_search vdd vss inp inn outp outn ref iref trim3 trim2 trim1 trim0
+ test_en code3 code2 code1 code0 done

xplant vdd vss inp inn outp outn ref iref trim3 trim2 trim1 trim0
+      test_en code3 code2 code1 code0 az lead refbuf vctrl iblf vco buntune_plant

* logic input loads, estimated
cinclk  refbuf  vss 5f
cinlead lead    vss 2f
cinten  test_en vss 2f

* search logic and its bridges
* An unknown output sits at mid-rail, so a logic state left unset shows up in
* the trim mirror and the comparator at once.
abrin  [refbuf test_en lead] [clock_d test_en_d lead_d] logic_input
asar   [clock_d test_en_d lead_d] [code3_d code2_d code1_d code0_d done_d az_d] sar_trim
abrout [code3_d code2_d code1_d code0_d done_d az_d] [code3 code2 code1 code0 done az] logic_output

.model logic_input  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                   t_rise=100p t_fall=100p
.ends buntune_search
