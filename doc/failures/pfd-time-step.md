# pfd: the latch sequence was lost between time steps

The detector's latches switch in about 1 ns. In a transient with steps of 0.1 to 2 us, ngspice jumped over the set, clear and release sequence in one step and settled in whichever state Newton reached first, so up and down pulses were wrong in about half the periods (the first whole-circuit run hunted by 10% around 8 kHz). Tighter charge tolerance and event-driven probes on the clocks did not help; only steps below 2 ns gave the right pulses, which a 25 ms run cannot afford. The flip-flops are now the six-gate edge-triggered type in NOR gates, and every gate is starved to one 5 nA bias unit, so each edge lasts a few microseconds and the sequence unfolds over steps that the transient follows. With 2 us and 20 ns maximum steps the up-minus-down time now agrees within 0.4 us at phase errors of -60 to +40 us. Each edge now sets a pulse of about 5 us on both outputs, which the pump's matching turns into a static phase offset only.

The starved detector made the whole-circuit transient several times slower (1.5 ms of the cold start at tt took 148 s, with 2553 time points and 15.7 Newton iterations a point), and was later replaced by the bounded-state detector described in pfd-fast-latch-clear.md.
