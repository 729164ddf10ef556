# ota_gm1: output conductance on bp

## 1. Failure

With an L = 2 um input pair and pfet cascodes only, the filter at tt gave 38.9 dB and Q = 3.9 (schematic, AC at ibf = 80 nA), against 40 dB and Q = 5.

## 2. Cause

The uncascoded nfet drains at 0.6 uA per side loaded bp with tens of nS, a large fraction of Gm4 (about 0.12 uS).

## 3. Fix

Fixed. nfet cascodes were added, first with their gates on vcm, which failed at ff_hot (see biquad-ff-hot-gain), and now with their gates on a diode stack from the pair's common source. The earlier narrowing of the ota_gm4 degeneration is gone because Gm4 is now set by construction (see ota_gm4-density-ratio). The filter Q is 4.88 to 5.03 at the three corners (schematic, blk_biquad_ac).
