# pfd: period dips in the locked state at tt

With the bounded-state detector, the well-driven loop filter resistor and C2 at 1 pF, the whole-circuit cold start at tt acquires and holds the reference. vctrl rises to 1.62 V while the VCO starts, comes back, and settles near 1.00 V by 9 ms. The mean VCO frequency over the last 2 ms is 0.063% below the reference. The lock time is still not measured, because five single periods fall 0.6 to 0.8% below 8 kHz: three near 8.1 ms and two at 15.40 and 15.53 ms. Between them every period is within 0.3%.

The cause has not been found. Candidates are a reference or VCO edge that falls inside the detector's clear and is dropped, and the proportional kick of the overlapping 4 to 5 us pulses, which steps vctrl by up to 0.25 V while both currents flow. The next step is to save up, dn, clr and the state nodes around 15.4 ms and see which of the two it is.

Cause found later: the trapezoidal rule made the release node ring when a clear fell inside one long time step (pfd-release-ringing.md). The system deck integrates with Gear's method since.

