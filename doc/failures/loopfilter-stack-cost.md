# loopfilter: a stacked strong-inversion pair was too costly to simulate

To widen the resistor's linear range, each side of the pair was drawn as twenty W=0.42 L=20 pfets in series, one L=400 device in strong inversion at 5 nA. This met the resistor at every corner (44.5 to 45.1 Mohm small-signal, a 10 nA tail). In a testbench with the filter alone and a 5 nA pulsed current, the transient needed 18 Newton iterations a point against 2 for a single device, and stacks of 5, 10 and 14 devices needed 6, 10.5 and 14. In the whole-circuit deck the 200 us cold start took 38 s against 11 s with an ideal resistor.

The pair is now two single W=0.42 L=20 pfets driven through their wells, with the gates at vss. The well's transconductance is about a quarter of the gate's, which gives 49 to 52 Mohm at the three corners with the 10 nA tail and the cost of a single device.
