# vtoi: replica amplitude fades at the bottom of the range

With a fixed current of 7.0 nA (28 nA in itot, 0.28 of the nominal current at vctrl = 0.3 V at tt), the tuning bench read the replica at 0.3 V with 38.2 mV peak at tt and 34.8 mV at ff_hot, inside the 30 mV check only because the amplitude was still falling from its level at 0.575 V. Held at 0.3 V for 12 ms at tt, the amplitude fell from 36 mV to 25 mV and was still falling, and at 0.47 V (about 0.45 of nominal) it settled at 36 mV (one transient of the plant at tt, extracted core). The replica's nonlinear conductance barely sustains the oscillation below about 0.3 of the nominal current.

The fixed current is now one full 10 nA unit, 40 nA in itot, and the split tail is 2 x 17.6 nA, so the lock points still sit at 29 to 73% of the pair's steering. itot at 0.3 V is 0.38 to 0.43 of nominal at the four corners, and the tuning bench reads 41.3, 51.2, 35.5 and 66.1 mV peak at 0.3 V at tt, ss_cold, ff_hot and ss_hot. At ff_hot the margin to the 30 mV check is still small.
