# comparator: switch terminals swapped

In the first test-mode run the output toggled at the wrong times, and the fast pair's inputs carried 68% of the signal while autozero was asserted. The autozero switches had been written with gate and source swapped, so the control signal sat on a source terminal and the input node on a gate. The terminal order (drain, gate, source, body) was corrected on all eight switches.
