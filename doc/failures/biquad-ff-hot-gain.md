# biquad: gain at ff_hot

## 1. Failure

At ff_hot the filter gain at resonance was 21.1 dB and Q about 3.2 (schematic, AC at ibf = 80 nA), against 40 dB within 1.5 dB. At ss_cold it was 36.6 dB.

## 2. Cause

The gm1 cascode gate sat on vcm. vcm follows two nfet thresholds, which fall at ff and 70 C while the input common mode rises to 0.95 V, so the gm1 pair lost its drain-source headroom and its output conductance rose. At ss_cold the pfet cascode gates, taken from an nfet diode, left the pfet loads with about 50 mV across them.

## 3. Fix

Fixed. The gm1 cascode gate now comes from a diode stack standing on the pair's common source, so the pair keeps 0.15 to 0.19 V of VDS at every corner. The pfet cascode gates come from a pfet diode at high current density (see gmc_bias-cascode-headroom). The schematic now gives 39.9 dB and Q 4.95 at tt, 40.4 dB and Q 4.88 at ss_cold, and 39.5 dB and Q 5.03 at ff_hot (benches/blocks/biquad_ac.sp, 80 nA).
