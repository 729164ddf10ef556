# ota_gm4: narrow degeneration devices in the Q-setting cell

## 1. Failure

The first cell for Q = 5 put six pair devices (W = 4 um, L = 8 um) and six degeneration devices (W = 1.4 um,
L = 8 um) in series on sixth-unit lines. At the current that puts the filter at 8 kHz, Q was 4.99 at tt, 5.18
at ss_cold, 4.84 at ff_hot and 5.22 at ss_hot, and the gain with gm1 at 44 units was 40.69, 41.28, 40.15 and
41.22 dB (AC deck of benches/blocks/biquad_ac.sp with ibf set for 8 kHz, extracted core). With the ngl pair's
tail set for 64.7 mV at tt, the replica settled at 74.8 mV at ss_cold, 48.9 mV at ff_hot and 88.1 mV at ss_hot
(deck of benches/blocks/replica_start.sp, 8 ms). Gm2/Gm4 ran from 5.97 to 6.82, Gm1/Gm4 from 126 to 153 and
ngl/Gm4 from 1.33 to 1.53 over the four corners (the cells on one gmc_bias, outputs held at vcm).

## 2. Cause

The W = 1.4 um degeneration devices are narrow enough for their threshold to follow process and temperature
differently from the wider pair devices, the ota_gm2 cell and the ngl pair. The degeneration ratio, and with
it Gm4 per unit of current, therefore moved with the corner while the other Gm did not.

## 3. Fix

Fixed. The degeneration devices are W = 2.5 um, L = 16 um, with six in series per half. Gm2/Gm4 now runs
from 6.14 to 6.48, Gm1/Gm4 from 118 to 133 and ngl/Gm4 from 1.35 to 1.44 (benches/blocks/gm_ratios.sp, four
corners). The tuned bench gives Q = 5.040 at tt and 5.028 at ff_hot (extracted core). At ss_cold its AC fell
back to a transient operating point, and an AC from a checked fresh operating point at the same vctrl gives
5.094.
