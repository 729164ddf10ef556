# system: lock at ss_hot just over the lock budget

The whole-circuit cold start at ss_hot locks in 8.14 ms against the 8 ms of the lock budget (the specification's limit is 15 ms), where tt, ss_cold and ff_hot lock in 6.27, 5.53 and 5.77 ms (`signoff sim signoff/buntune.toml system`, extracted core). The replica starts last at ss_hot: the comparator's hold ends at 1.99 ms, the first VCO edge follows at 2.83 ms and the detector starts at 3.37 ms, with the replica 8.7% slow at the vdd/2 preset. The loop crosses the reference at 4.4 ms, overshoots to +3.9% at 6 ms and enters the 0.5% band at 8.1 ms.

The same netlist with the detector released on the rising VCO edge locked in 6.39 ms at ss_hot (5.15, 5.40 and 5.65 ms at the other corners). That release reads up to a period of lag whatever the phase (pfd-start-phase.md), which happened to push the slow replica the right way, so the falling-edge release was kept and the miss is listed. The overshoot is larger than the loop's 56 degrees at the measured K_osc predict, and its cause is open.
