# tuned: the replica starts without its kick once the V-to-I is centred

tests/test_kick.py removes the replica's start-up kick (tests/faults/no_kick.patch) and expects the tuned bench at tt to fail its amplitude check. With the first V-to-I it did: the replica reached 16.9 mV peak at 3 ms. With the V-to-I centred on the nominal lock (0.834 V), the same bench reached 38.8 mV peak at 3 ms and went on to 60.9 mV, so the check passed and the test failed (`python3 -m pytest tests/test_kick.py`, extracted core).

The bench starts the replica at vctrl = 0.9 V. That gave 79 nA of itot with the first V-to-I (0.74 of the nominal current) and gives 124.5 nA now (1.17 of nominal), and a supply-ramp transient of bias, vtoi and trim_mirror shows itot rising to that value without overshoot in both cases. Without the kick the oscillation still grows from the asymmetry that remains between rbp_p and rbp_n (the first circuit's 16.9 mV shows it), and at the higher current it grows fast enough to pass 30 mV by 3 ms. The test therefore depends on how far the tuned bench's start lies below the lock, not on the kick alone. It stays in as a failing case until the test or the fault is changed so that nothing seeds the oscillation.

With the final netlist (gm4 set for Q = 5 and the ngl_pair tail cut to 0.43 of a unit) the replica again stays below 30 mV at 3 ms without its kick, and the test passes: it reported as an unexpected pass under its xfail mark in the clean-clone `.ci/run` of 14f2e64, so the mark was removed. The margin of the test depends on the replica's start-up growth at the tuned bench's first vctrl, and it is not measured here.

