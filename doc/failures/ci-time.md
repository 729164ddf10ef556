# CI over its 30-minute aim

A clean-clone `.ci/run` of 14f2e64 took 39 minutes (2324 s) on 8 cores, about 274 CPU minutes, against the 30
minutes aimed at. The run is bound by CPU: the 14 trimmed runs (four corners and ten mismatch samples) take
about 180 CPU minutes of it, and the four system runs about 68.

## Where a trimmed run spends its time

One trimmed run simulates about 28.9 ms: the control search at 27 C and 1.8 V (a 3 ms replica start and its
secant steps, 6.75 ms), the four-step search (14.1 ms, fixed by the 28-period steps) and the control search at
the corner (6.75 to 8 ms). A profile at tt, on a loaded machine, gave 2385 time points and 18179 Newton
iterations for the 3 ms start (53 to 66 s) and 12757 time points and about 106000 iterations for the search
(361 s), so about 8 to 9 iterations a point. The detector, pump and loop filter are about 15% of the 934
devices, too few to matter if taken out of the plant.

## Attempts

1. The reference held low by a pulse delayed past the run instead of a DC source, so that its edges set no
   breakpoints: 2089 time points for the start instead of 2385, but 19059 iterations, so no gain.
2. `.option bypass=1`: the same wall time per millisecond, and the replica ran at 7993.9 Hz against 7999.8 Hz
   at the same vctrl, a shift of 0.07% in a figure that the rows read to 0.01%. Rejected.
3. Gear integration in the plant: the replica at 7983 Hz (a shift of 0.2%) and slower. Rejected.
4. The control search's first step from K_osc = 14 kHz/V, clipped to 0.15 V, from a guess of 0.85 V instead of
   a fixed 0.1 V step from 0.9 V: the tuned bench still took three steps at tt and at ss_hot (`signoff sim
   signoff/buntune.toml tuned --corner tt` and `--corner ss_hot`). No gain; reverted.

None brings the run under 30 minutes on 8 cores, and the 2-core machine needs over two hours. The item stays in
signoff/pending (ci_time) with the figure of the last clean-clone run.

## A cost found on the way

With every leaf from its schematic (design/core.spice rather than the extracted core), the first 0.3 ms of the
system deck, the supply ramp and the bias start, took 4969 time points and 127004 iterations (8.2 minutes);
with the extracted core it took 735 points and 11999 iterations (59 s). The sign-off benches all simulate the
extracted core, so this costs CI nothing; it lengthens the test-mode run of `doc/testmode.md`, which simulates
the schematic. Its cause was not looked into.
