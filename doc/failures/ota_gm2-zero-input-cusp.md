# ota_gm2: Gm cusp at zero input

## 1. Failure

The replica oscillated about 3% above the filter's AC centre frequency at tt (8524 Hz against 8263 Hz, both at 80 nA, schematic), against a match within 1%.

## 2. Cause

In the DC sweep of the degenerated pair, Gm rose by about 1% within 10 mV of zero input and peaked near +2% at 30 mV. The single weak-inversion triode degeneration device sat at Vds = 0 at balance, where the model has a slope discontinuity. AC analysis saw the low value at zero, and the oscillating replica saw the higher average.

## 3. Fix

Fixed. The degeneration is split into two devices (W = 1.4 um, L = 8 um) from each source to a midpoint that has its own tail sink (three units per side, four at the midpoint), so neither device crosses Vds = 0. The DC sweep of the schematic at 80 nA shows no cusp. Over ±100 mV differential, Gm stays within 0.25% of its zero-input value at tt, within +2.2% at ss_cold and within −1.5% at ff_hot (about half of that within ±60 mV).

A variant with two series L = 20 um devices per half was flatter across corners (within 0.6% at all three), but its internal nodes put the excess phase at 8 kHz at 32 mrad against 8 mrad, so it was dropped. The L = 8 um cell gives about 0.6 mrad.
