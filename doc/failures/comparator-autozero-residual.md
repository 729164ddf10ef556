# comparator: offset after autozero too large on some mismatch samples

Three mismatch samples of the test path at tt (schematic, kit mismatch switched on, seeds 1 to 3) gave offsets after autozero of -0.82 mV, +0.43 mV and +4.5 mV, against a goal of 0.5 mV at 3 sigma. On the third sample the rising decision came 1.87 us after the zero crossing. Only stages 1 and 2 store their offsets. Stage 3 and the gate that follows it are referred to the input through the gain of stages 1 and 2, which is only about ten since stage 2 lost its cross-coupled loads (see the storage leakage note).

This is not fixed in the first cut. Stage 3 can be autozeroed in unity feedback while az is asserted, or a third stored stage can add gain ahead of it while keeping each swing inside the reset switches' off range.
