# comparator: test path too slow at the output gate

With the previous fast path, the rising decision came 115.8 ns after the zero crossing at tt (comparator_test testbench, schematic), against 0.1 us. Zero crossings taken stage by stage showed that stages 1 to 3 crossed within a few ns of the input, and that about 100 ns were spent in stage 3 and the output gate. The gate's output node carried the drain of its 25 um current source, and stages 1 and 2 together gave a gain of only about eight, so the slope that reached stage 3 was small.

A first try put the gate behind its own storage capacitor and a plain common-source device, and the gate's gate-drain capacitance, multiplied by its gain, then loaded o3 and made the delay 136 ns. The gate now has a cascode nfet with its gate at vdd between the input device and the output, so g4 sees no Miller capacitance. Stage 2 got back its cross-coupled loads and now runs at 1 uA, as does stage 3, which raises the gain of stages 1 and 2 to about 30. The rising and falling delays are 86 ns and 54 ns at tt, and the test-mode current rose from 2.1 uA to 3.4 uA.
