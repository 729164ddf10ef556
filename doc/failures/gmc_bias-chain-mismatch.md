# gmc_bias: mirror chain mismatch

## 1. Failure

The mismatch bench (python3 benches/mismatch/run.py with the former netlists, 30 seeds, schematic, tt) gave a 6.2% sigma of the untrimmed filter-to-replica f0 ratio. Of this, 3.4% came from the ratio of the OTA tail currents to the trim outputs, against 0.45% allowed for the gmc_bias chain.

## 2. Cause

ibin passed three matched stages in each resonator before it reached the ota_gm2 tails: an eleven-unit pfet diode, a three-unit pfet copy and a single W = 2 um, L = 8 um nfet diode. The lone nfet diode (16 um2, 0.84 mV sigma) moved every tail in its resonator by 2.5% on its own. In weak inversion a threshold offset moves the current by about 3% per mV.

## 3. Fix

Fixed. The trim mirror's outputs are pfets that source ibf and ibr straight into a tail diode of four W = 49.6 um, L = 20 um nfets in series (3970 um2, 0.053 mV sigma), so one matched stage remains. The diode gives vbn = 0.5007 V at 85 nA like the former chain, so every other vbn branch keeps its current. A pass nfet with its gate on vdd joins the ibin pin to vbn. The same bench now gives 0.24% for the tail currents against the trim outputs.
