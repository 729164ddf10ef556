# gmc_bias: vcm and vpc lines at half a unit

## 1. Failure

To save current, the vcm line was run at half a unit (two pfet units in series on vbp, two nfet diode units
over a two-device diode) and, separately, the vpc line (a four-device stack from vbn into eight W = 2 um,
L = 20 um pfets in series). Each saved about 27 nA in the two gmc_bias instances at tt. With the vcm line
halved, the replica at ff_hot reached 31.1 mV peak at 3 ms instead of 38.0 mV, against the 30 mV that the
tuned bench needs at its first reading. With the vpc line halved it reached 35.9 mV, and the 8 ms start-up
transient took 97 s instead of 14 s (deck of benches/blocks/replica_start.sp at 106.3 nA, extracted core).

## 2. Cause

Both lines charge large gate areas at power-up (the degeneration and common-mode reference gates on vcm,
every pfet cascode gate on vpc), so at half the current they settle later and the replica's common-mode
loops hold its start back. The eight-device L = 20 um diode floats at power-up like the long cascode-bias
diodes of ota_gm1-cascode-diode-stall.

## 3. Fix

Not applied. Both lines stay at one unit. The saving was taken on the vbp4 line instead, which only sets the
gm4 load gates and now carries a sixth of a unit with no change in start-up, Q, gain or the common-mode
margins.
