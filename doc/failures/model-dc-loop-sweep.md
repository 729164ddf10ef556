# model: gm2's large-signal curve through the resonator's DC loop

## 1. Failure

The model needs gm2's DC curve to take its Gm compression at the oscillation amplitude. The first deck swept a
current injected into the resonator's lp nodes, which gm2 must return, so bp settles at gm2's inverse transfer.
One sweep of 51 points took 200 s of CPU at tt, against 13 s for the operating point and four AC runs of the
whole deck, and every point of it went through gmin stepping.

## 2. Cause

The resonator's DC loop gain through gm3 is several hundred, and the four common-mode loops sit inside it, so
Newton's method did not converge from the previous point of the sweep.

## 3. Fix

The core is extracted with capacitors only, so its DC behaviour is that of its schematic devices. gm2's curve
now comes from one ota_gm2 cell whose outputs are held at vcm, with its load line set by a cmfb cell that senses
them, fed by its own gmc_bias. The replica's gm4 copy and cross-coupled pair hang on the same swept nodes, so
one sweep gives both curves in about 2 s.
