# vtoi: vdd/2 reference set by leakage

A stack of four diode-connected pfets, each body on its own source, was meant to put vref at vdd/2. Each device had only 0.45 V across it, well below the pfet threshold, so the stack carried 0.3 pA at tt and vref settled at 0.72 V, set by junction leakage instead of the devices.

The divider is now two diodes of two L = 16 um devices each, about 0.9 V per diode. It carries 0.5 nA at ss_cold, 2 nA at tt and 9.5 nA at ff_hot, and vref is exactly vdd/2 at every corner.
