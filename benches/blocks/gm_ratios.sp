* gm_ratios.sp    Gm of the four OTA cells on one bias
* ----------------------------------------------------------------------------
* gm_ratios.sp    Gm of the four OTA cells on one bias
* ----------------------------------------------------------------------------
* Gm is the differential output current over the differential input voltage,
* outputs held at vcm. The ratios set Q (Gm2/Gm4), the gain (Gm1/Gm4) and the
* replica amplitude (ngl/Gm4), so the bench shows how well they track.

.include $ROOT/design/ota_gm2.spice
.include $ROOT/design/ota_gm4.spice
.include $ROOT/design/ota_gm1.spice
.include $ROOT/design/ngl_pair.spice
.include $ROOT/design/gmc_bias.spice

* ---- Supply and bias, near the tt lock current ----------------------------------
vdd   vdd 0 {vdd}
ibias 0 ibin 105n
xbias ibin vbn vbn4 vbp vbp4 vpc vcm vdd 0 gmc_bias

* ---- Differential drive at the bp level and at the input level -------------------
vac   ac  0 dc 0 ac 1
einp  bpp vcm ac 0  0.5
einn  bpn vcm ac 0 -0.5
vcmi  ci  0   {vdd/2}
eginp inp ci  ac 0  0.5
eginn inn ci  ac 0 -0.5

* ---- Cells, outputs held at vcm ---------------------------------------------------
v2p   o2p vcm 0
v2n   o2n vcm 0
x2    bpp bpn o2p o2n vbp vbn vpc vcm vdd 0 ota_gm2
v4p   o4p vcm 0
v4n   o4n vcm 0
x4    bpp bpn o4p o4n vbp4 vbn4 vpc vcm vdd 0 ota_gm4
v1p   o1p vcm 0
v1n   o1n vcm 0
x1    inp inn o1p o1n vbp vbp vbn vpc vdd 0 ota_gm1
vnp   onp vcm 0
vnn   onn vcm 0
xn    bpp bpn onp onn vbn vdd 0 ngl_pair

.control
set num_threads=1
ac lin 1 8k 8k

* ---- Figures ----------------------------------------------------------------------
let g2 = v2n#branch - v2p#branch
let g4 = v4n#branch - v4p#branch
let g1 = v1n#branch - v1p#branch
let gn = vnn#branch - vnp#branch
let gm1_us = real(g1) * 1e6
let gm2_us = real(g2) * 1e6
let gm4_us = real(g4) * 1e6
let ngl_us = real(gn) * 1e6
let gm2_lead_mrad = 1e3 * imag(g2) / real(g2)
let gm2_over_gm4 = real(g2) / real(g4)
let gm1_over_gm4 = real(g1) / real(g4)
let ngl_over_gm4 = real(gn) / real(g4)
echo "gm1_us = $&gm1_us"
echo "gm2_us = $&gm2_us"
echo "gm4_us = $&gm4_us"
echo "ngl_us = $&ngl_us"
echo "gm2_lead_mrad = $&gm2_lead_mrad"
echo "gm2_over_gm4 = $&gm2_over_gm4"
echo "gm1_over_gm4 = $&gm1_over_gm4"
echo "ngl_over_gm4 = $&ngl_over_gm4"
.endc
.end
