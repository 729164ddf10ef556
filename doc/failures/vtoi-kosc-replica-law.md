# vtoi: replica K_osc below the itot estimate

The degeneration chain was first sized with 25 devices from the vtoi block bench, whose K_osc figure is 8 kHz times the relative slope of itot and so assumes a replica frequency proportional to itot. It read 15.8 kHz/V at the tt lock. The tuning bench, which reads the replica itself, gave 11.75 and 13.81 kHz/V on the segments either side of the tt lock (0.7 to 0.85 V and 0.85 to 1.0 V), and 8.92 kHz/V on the segment holding the ss_hot lock at 0.947 V, below the 9 kHz/V that the loop allows.

The replica's frequency grows more slowly than its current. At tt it ran at 88.5 Hz per nA of itot at 30 nA and 66.4 Hz/nA at 193 nA, close to itot^0.8, so its K_osc at the lock is 0.75 to 0.82 of the itot figure at the four corners. The chain is now 18 devices. The tuning bench gives 14.43 and 16.05 kHz/V either side of the tt lock and 10.19 kHz/V on the segment holding the ss_hot lock at 0.909 V.
