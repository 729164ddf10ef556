# pfd: trapezoidal ringing cut the clear short

The period dips of the locked loop (pfd-system-period-dips.md) were traced with up, dn, the clear chain and vctrl
saved from the whole-circuit cold start (schematic, extracted core). At tt a single clear lasted 0.6 us instead of
4 to 6 us, and vctrl stepped by -22 mV in that one time step of 0.62 us. When both outputs fall, their gate overlap
pulls the 25 fF release node about 0.35 V below ground, which is real. With the trapezoidal rule a step that
holds this edge makes the node ring numerically, to -0.60 V and then +2.25 V in the next step, so released rose at
once and ended the clear. At ff_hot the same event at 8.82 ms was followed by a second clear, a down pulse set
on a falling VCO edge and a 74 us down pulse at 9.12 ms, so the replica's period grew by 13% and the run did not
lock by 12 ms.

The system deck and the charge-against-phase bench now integrate with Gear's method. The same 8 ms at tt then
shows no short clear and no step of vctrl, the release node stays between -0.09 and 1.81 V, and the gain over
6 to 8 ms moves from 39.07 to 39.09 dB. The transient took 20409 time points and 223400 Newton iterations for
8 ms, against 13705 and 182617 with the trapezoidal rule.
