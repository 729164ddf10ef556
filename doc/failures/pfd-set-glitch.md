# pfd: set gate glitch on the falling clock

After the reset fix, dn was asserted on the falling edge of vco instead of the rising one. On a falling clock the arm latch re-armed while the clock complement was still rising. The three-input set gate saw both inputs low for a moment and set the output latch. The arm latch now takes a complement delayed by two inverters, so the set gate is held off before the latch re-arms.

Note that the latches settle in the wrong state when the transient step is larger than about 1 ns around an edge. Step limits of 50 ns and 10 ns both gave wrong charge figures at tt, with trtol at its default and at 1. The block bench therefore uses a 1 ns maximum step. A long system transient needs the same limit near clock edges, or the result cannot be trusted.

This design was later replaced by the starved NOR flip-flops described in pfd-time-step.md.
