# loopfilter: the resistor's transconductor saturates below the pump current

The series resistor is a grounded transconductor with a 1.66 nA tail, 47 Mohm at small signal. It can carry
at most its tail current, while the pump drives 5.5 nA up and up to 7.8 nA down. During acquisition, and on
every pulse longer than a few microseconds, the rest of the pump charge lands on C2 (2 pF), so vctrl steps by
tens of mV and the loop behaves as if R were larger and nonlinear. The resistor is now a well-driven pfet pair with a 10 nA tail
and both sides mirrored to rnode. Its small-signal value is 49 to 52 Mohm at the three corners, and its
current capacity is the tail's 10 nA, about twice the pump current. A stacked
strong-inversion pair was tried first and was too costly to simulate.
