# ota_gm2: Gm depends on input common mode

## 1. Failure

ota_gm2's Gm changes by about 1.5% per mV of input common mode against vcm at tt (schematic, AC at 80 nA with the inputs shifted by ±5 mV and ±10 mV). A common-mode error of 0.7 mV on one resonator node therefore moves f0 by about 0.5%, and the first runs of the new cells put the filter and replica f0 up to 6% apart.

## 2. Cause

The degeneration gates sit on vcm while their sources follow the input common mode. The devices are in weak-inversion triode, so their conductance changes exponentially with that difference. Each common-mode loop holds its node on vcm only to within its own offset, which came from sensing devices at unequal VDS, from the cross-coupled pair's tail current and from a 1% tail imbalance in ota_gm1.

## 3. Fix

Partly fixed. The systematic errors were removed, so every resonator node now sits within 0.25 mV of vcm at tt (schematic, operating point at 85 nA). The CMFB sensing devices drain into a dummy diode, the cross-coupled pair returns its tail current through a mirrored load, ota_gm1's loads are on the bp control line, and the pfet cascodes are wider so the loads keep more VDS.

The random offsets of the CMFB cells are reduced by the cell itself. Its sense pairs and tails are long devices, and a half copy of the sensed side into ctl triples the loop's DC gain, so the node common mode now spreads by about 0.5 mV per loop instead of 2.1 mV to 2.9 mV. The dummy diode became the copy's input diode, and every node sits 0.42 mV above vcm at tt. The loops then take 0.53% of the f0 ratio, and the total is 0.67% against the 0.7% budget (benches/mismatch/run.py, schematic, tt).

Open. ota_gm2 still moves about 0.6% per mV of input common mode. Two alternatives were simulated and rejected. Degeneration gates on the inputs, which removes the dependence (below 0.01% per mV), compresses Gm by 10% at 60 mV. Gates on a diode from the midpoint starved the pair. A degeneration gate that follows the input common mode without a compressive Gm is still to be found, and with it the CMFB cells could return to a smaller size.
