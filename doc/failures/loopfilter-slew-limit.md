# loopfilter: the resistor's transconductor saturates below the pump current

The series resistor is a grounded transconductor with a 1.66 nA tail, 47 Mohm at small signal. It can carry
at most its tail current, while the pump drives 5.5 nA up and up to 7.8 nA down. During acquisition, and on
every pulse longer than a few microseconds, the rest of the pump charge lands on C2 (2 pF), so vctrl steps by
tens of mV and the loop behaves as if R were larger and nonlinear. A transconductor with a linear range of
about +-0.25 V and a current capacity above the pump's (tail near 20 nA with stronger degeneration) was sketched
but not finished; the plain cell stays in the first circuit and the case is open.
