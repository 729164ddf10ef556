# pfd: reset released before the arm latches cleared

In the first netlist the reset was the NOR of the two latch complements with no delay. When the lagging clock arrived, up stayed asserted for the rest of the run at tt. The reset lasted only about two gate delays, so it fell before the arm latch of the leading side had flipped. That latch re-armed with its clock still high and set its output again. The reset now passes through four inverters, so it lasts until both arm latches have cleared. The charge-against-phase bench (pll_charge) checks this.

This design was later replaced by the starved NOR flip-flops described in pfd-time-step.md.
