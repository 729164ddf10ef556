# trimmed: control search and same-die check

## 1. Failure

In the clean-clone run of c860c09 three trimmed runs gave no figure. At ss_cold the control search at the
corner ended after 8 steps at 8023.7 Hz, outside its 0.02% band. At 70 C, mismatch samples 1 and 5 stopped at
the same-die check with trim ratios of 1.001648 and 1.001528 (sample 1), a difference of 1.2e-4 against the
check's 1e-4.

## 2. Cause

The replica's frequency against vctrl flattens above about 1.1 V at ss_cold (8218 Hz at 1.14 V, 8289 Hz at
1.24 V), so the first secant step overshot to 0.83 V, and that far point slowed every later step. The two trim
ratios were read from operating points at different control voltages, 0.9 V before the search and the 70 C
control voltage at the end. With the trim outputs now drawn as pfets sourcing into an nfet stack, the ratio
moves with itot by about 1e-4 over that range, which the former pfet diodes did not show.

## 3. Fix

A secant step that leaves the bracket around 8 kHz is replaced by interpolation between the nearest points on
each side, and the search may take 10 steps. The second trim-ratio reading sets vctrl back to 0.9 V first.
