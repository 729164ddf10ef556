# comparator: the clock waits on the replica's phase at the hold's release

## 1. Failure

In the cold starts of commit c3ece1a the VCO clock gave no edge from 0.4 ms until 2.83 ms at tt and 3.77 ms at
ff_hot, although the comparator's hold ended at 1.92 and 2.34 ms. Up stayed asserted all that time and pumped
vctrl to the V-to-I's top.

## 2. Cause

A 5 ms probe of the same system deck (schematic, extracted core) saved the replica, gp, gn, vcm and the OTA's
output. The replica was already oscillating when the hold ended, at 55 mV peak at tt and 47 mV at ff_hot. The
release leaves on the coupling capacitors whatever differential signal bp carries at that instant. At tt it
fell at a negative peak and stored +57 mV, so gp - gn swung between 0 and +114 mV. At ff_hot it fell near a
positive peak and stored -46 mV, so gp - gn swung between -92 mV and 0. With no overdrive across zero the
OTA's output only dipped, and the clock started once the amplitude had grown (to 62 mV at tt, 54 mV at ff_hot)
and the stored level had moved enough. ff_hot waits longest because its replica amplitude is the smallest. The
replica's bias did not cause it: at ff_hot itot had reached the V-to-I's top by 1 ms and stayed there.

The stored level then relaxes over several milliseconds. In a cold start at ff_hot with the detector start and
the C1 preset, but before the gate line's start-up pfet, the release fell near a zero crossing and the clock
started 0.17 ms after the hold, but the delay from the replica's zero crossing to the VCO edge grew from 7 us to
38 us between 4 and 9 ms, the value that tt shows from its release on. Meanwhile the loop held the clock on the
reference, the replica ran up to 1.5% fast, and lock, which is read on the replica, came at 9.03 ms. With the
final netlist the delay moved only from 34 to 40 us and lock came at 6.90 ms.

## 3. Fix

Not mended in the comparator, which serves as the test comparator too and stays unchanged here. The detector
now stays in its clear until about four VCO edges have followed the hold, and C1 is preset to vdd/2, so a late
clock no longer drives vctrl to the V-to-I's top. The wait and the slow drift stay in the lock time. A mend
belongs in the comparator: a release timed to a zero crossing of the replica, or a restore that leaves the
stored level at its final value before the hold ends.
