# trim_mirror: slow pfet gate line

## 1. Failure

After a 100 us supply ramp, the replica's tail diode was still at 0.11 V after 10 ms, and the tuned bench stopped with "replica amplitude 0.0 mV peak below 30 mV at 3.00 ms" (schematic, tt).

## 2. Cause

The pfet output units (about 60,000 um2 of gate) hang roughly 140 pF on the gate line pd. Its diode took one tenth of itot, 8.5 nA, which needs over 10 ms to pull pd down 0.8 V.

## 3. Fix

Fixed. The diode's drain drives pd through an nfet follower (W = 40 um, L = 1 um) with a 100 nA sink, so pd slews at the sink current and the diode current only sets its level. Without compensation the loop of diode and follower oscillated with a 3 ms period, because the diode's drain is a high-impedance node. A 5 pF MIM capacitor (50 x 50 um) from that node to vdd makes it the dominant pole. The tail diode now reaches 0.49 V 1.1 ms after the ramp starts and settles by 2 ms at tt, ss_cold and ff_hot (transient of trim_mirror and both gmc_bias cells, schematic). On the way it overshoots to between 0.58 V and 0.66 V for a few hundred microseconds, because the sink pulls pd below its final level before the diode takes over.
