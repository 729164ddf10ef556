# vtoi: kit model check fails for W=0.42 at L=20 at ss

Both sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at W = 0.42 um and L = 20 um stop ngspice at the ss corner with "Fatal: Pclm is not positive" in the longest-L bin of the model. The same devices run at tt and ff, so the fault shows only in the corner run.

The long narrow devices of vtoi (degeneration chain, vdd/2 divider, follower) use L = 16 um, which passes at all three corners. Wider devices at L = 20 um (the trim units, W = 5 um) are not affected.
