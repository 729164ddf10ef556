# ngl_pair: tail scaled with Gm4 alone

## 1. Failure

When Gm4 was lowered by a sixth for Q = 5, the ngl pair's tail was scaled with it, from a four-device stack
(0.51 of a unit) to a five-device stack of W = 7.3 um (0.42 of a unit). The replica then settled at 46.9 mV
peak at tt (deck of benches/blocks/replica_start.sp at 106.6 nA, 8 ms, extracted core), and at ff_hot the
filter's AC showed a spike of 0.5 dB at 7918 Hz. The peak search took the spike for the filter's peak and
read Q = 5.46 where the response gave 4.84.

## 2. Cause

The replica's losses are Gm4 and the parasitic conductance of its bp and lp nodes, and only the first part
fell with Gm4. The negative conductance then exceeded the losses by less than 1% at ff_hot. At the
operating point the replica was a resonator with almost no damping, which coupled into the filter's output
through the 40 to 90 fF between the interleaved filter and replica nets of the drawn core.

## 3. Fix

Fixed. The tail devices are W = 7.6 um (0.43 of a unit), which sets the negative conductance near 1.13 times
the replica's whole losses. The tuned bench reads 61.6 mV at tt, 55.2 mV at ff_hot and 67.5 mV at ss_cold,
the replica starts from the supply ramp through its kick at all three, and the filter's response has no
spike (extracted core).
