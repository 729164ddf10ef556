# model: filter admittance read through the replica's resonance

## 1. Failure

The first resonator deck of the model bench drove test currents into the bp nodes of filter and replica in one
AC run, and into both lp nodes in a second, and inverted each resonator's impedance matrix. On the nominal die
at tt (extracted core, itot 107.75 nA) the filter's bp capacitance read 14.84 pF at 7 kHz, 15.33 pF at 8 kHz
and 15.02 pF at 8.5 kHz, and its bp conductance 127, 155 and 124 nS, where a node of MIM capacitors and OTA
outputs must be flat over that span.

## 2. Cause

The replica's small-signal resonance lies within a few Hz of 8 kHz at the lock current, and it is barely
damped, so its bp swings about ten times the filter's for the same test current. The drawn core couples the two
resonators' nets through the extracted wiring capacitance, and near 8 kHz that coupled swing reached the
filter's nodes as if it were the filter's own response.

## 3. Fix

Each resonator is now driven alone, in four AC runs, one test current each. The filter's capacitance is then
14.94 pF from 6 to 10 kHz within 0.01 pF, and the matrices are read at 6.5 and 9.5 kHz, on either side of the
replica's resonance, whose mean gives the 8 kHz values. The model's filter f0 from these parameters (8095.5 Hz)
lies 0.02% from the frequency where the filter's bp admittance turns real in an AC sweep (8097.4 Hz).

ngspice's `ac lin 3 6500 9500` returned 6500, 7250 and 8000 Hz, so the deck asks for five points and reads the
frequencies back from its data file, which it checks.
