# comparator: inputs held out of range after power-up

The coupling capacitors start empty. As the bp node's common mode rises from 0 to about 1.09 V at power-up, gp and gn follow it and sit about 0.6 V above the level that the pseudo-resistors hold. With a 24 ms time constant the pfet input pair stayed cut off, and in the first whole-circuit run the VCO clock stopped 0.7 ms after start, so the loop drove vctrl to the rail. Two pairs of diode-connected pfets now sit in parallel with each pseudo-resistor. They conduct only beyond about 0.3 V, so gp and gn come back within the pair's range in under a millisecond, and they add about 3 pS at the signal levels of the bp node, against about 170 pS of the pseudo-resistor. A cold-start bench of the comparator alone (common mode ramped to 1.09 V with a 60 mV sine) gives 47 clean periods in 6 ms, against 5 before.
