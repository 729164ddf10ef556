# gmc_bias: pfet cascode headroom at ss_cold

## 1. Failure

At ss_cold the filter gave f0 = 10.4 kHz, gain 36.0 dB and Q 4.47 at 80 nA, against 7.6 kHz, 40.5 dB and 5.3 at tt (schematic, AC).

## 2. Cause

The pfet cascode gates were taken from an nfet diode, which does not follow the pfet threshold. At ss, 0 C and 1.7 V the ota_gm2 loads were left with about 50 mV across them and fell into triode, and the common-mode loops settled up to 40 mV below vcm. ota_gm2's Gm depends on its input common mode against vcm (see ota_gm2-common-mode-sensitivity), so f0 rose by half.

## 3. Fix

Fixed. vpc now comes from a long pfet diode carrying one unit, about twenty times the cascodes' current density, and the cascodes were made four times wider. Every pfet load keeps 0.19 V or more at tt, and at ss_cold the filter gives 6.86 kHz, 40.4 dB and Q 4.88 (schematic, blk_biquad_ac).
