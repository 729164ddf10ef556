# Control search: stalled when its first point lay near the reference

## 1. Failure

In a clean-clone `.ci/run` of 9124d3d the trimmed bench found no vctrl at ss_cold and at ss_hot, so
f0_error_trimmed and trimmed_vctrl_in_pump_range were not measured there. Both corners start with the same
search at 27 C and 1.8 V on the ss process. Its first point, vctrl = 0.9 V, gave 7997.57 Hz, 0.03% below the
reference and just outside the search's 0.02% band. The fixed first step of 0.1 V took the replica to 9299 Hz,
and the secant steps after it came back to 0.90002 V, where the replica read 8002.06, 8002.25, 8002.41,
8002.63 and 8002.83 Hz on five steps in a row at the same vctrl, until the ten steps ran out.

## 2. Cause

The 0.1 V step moved the replica's amplitude from 67 to 76 mV peak, and it settles back over milliseconds, so the
frequency at a fixed vctrl kept drifting by about 0.2 Hz a step. Between two points 17 uV apart that drift
reversed the secant's slope, and the bracket fell back on the first point below the reference and the nearest
point above it, which were the same at every step. The 0.3 pF of extra phase advance on the filter's bp control
line (9124d3d) lowers the resonators by about 1%, which moved the ss lock at 27 C onto 0.9 V; before it the
first point lay further off and the search converged.

## 3. Fix

The first step is sized from K_osc near the lock, 13 kHz/V (10 to 16 kHz/V in the tuning bench), at least 5 mV,
so that the two points of the first secant lie 65 Hz apart or more, and at most the 0.1 V it was
(`buntune/plant.py`, `first_step`). A first step from K_osc had been tried before to save time and reverted for no
gain (`ci-time.md`, attempt 4).

That alone did not do: in the clean-clone run of 01906a2 the same search went 0.9 V (7997.57 Hz), 0.905 V
(8065.22 Hz), 0.90018 V (8002.84 Hz) and then stalled at 0.90002 V as before. The first reading was taken 3 ms
after the start while the amplitude still grew (67 to 72 mV over the next 10 ms), and the frequency at a fixed
vctrl rose by about 5 Hz over that time. The secant's next point, 0.89996 V, lay 40 uV below that first point,
so the bracket, built on a reading the drift had since moved, replaced it by an interpolation above 0.9 V at
every step.

A secant step now stands unless it leaves the bracket by more than 1 mV (about 13 Hz), far beyond the drift and
far short of the overshoots that the bracket catches where the V-to-I flattens (`trimmed-control-search.md`);
`next_vctrl` holds the rule, and `tests/test_operating_point.py` runs it on the stalled points and on an
overshoot.

In the clean-clone run of f2426f6 every trimmed run gave a figure. The tuned bench at ss_cold there read its AC
at an operating point found by gmin stepping, where a `signoff sim` of 9124d3d had found it only after a supply
step: +1.96% and Q = 5.14 against +1.76% and Q = 4.96. Both states passed the operating-point check, so the
figure at ss_cold depends by about 0.2% on which search finds the state; this was not looked into further.
