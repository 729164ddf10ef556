# gmc_bias: mirror ratios set by width

## 1. Failure

The first bias distribution scaled currents by device width (0.5 um to 32.5 um at equal L). At tt the 0.5 um pfet branch carried 58 nA instead of 20 nA and a 32.5 um tail carried 2.8 uA instead of 1.3 uA, so the filter settled with bp at vss and lp at vdd.

## 2. Cause

SKY130 devices narrower than about 2 um have a threshold that differs from wide ones, so a width ratio is not a current ratio at these levels.

## 3. Fix

Fixed. Every mirrored device is a unit of W = 2 um and L = 8 um, repeated with m. Ratios other than integers come from unit counts, such as three input-diode units of eleven for one tail unit and one unit into a five-unit diode for the ota_gm4 lines. The input diode and tail unit line were later replaced by one stacked tail diode whose width was set at the operating point (gmc_bias-chain-mismatch).
