# model: a mismatch seed's operating point off its state at 0 C

## 1. Failure

In the clean-clone run of 3061bd8 the planted trim fault was not caught. On the patched copy at ss_cold, seed 9's
resonator deck found its operating point at 0 C and 1.7 V with the filter's bp common mode at 0.457 V, 542 mV
below its 1.000 V reference. The deck's state check stopped the bench, so the row gave no value at ss_cold, and
signoff counted that as an error rather than a fail. The same seed passed on the unpatched netlist, where the
worst trimmed error at ss_cold was 1.026%.

## 2. Cause

The DC search of the whole resonator deck lands on a state of the bias that is not the working one. The patch
only changes the off bit-0 unit, which moves the search's path. Run with the plant's 3 ms supply step in force,
the same die gave a trim ratio of 1.0325 at code 8, because the trim mirror's gate line had not settled at 0 C,
and with the plant's supply ramp it gave no resonance in the sweep.

## 3. Fix

A deck whose operating point fails its check is run again with a 12 ms supply step in force for every operating
point, and then with the plant's own searches, and the bench stops only when all of them fail, naming each
cause. Seed 9 on the patched netlist then passed its check at both conditions (filter 8333.5 Hz against the
replica's 8290.9 Hz at 0 C and 1.7 V, trim ratio 0.99979). The retry cost 542 s of CPU for that seed, and no
deck of the unpatched run needed it.
