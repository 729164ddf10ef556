# pfd: fast latches behind a slow clear still lost the sequence

The first full-rail redraw kept the six-gate NOR flip-flops with unstarved L=0.5 gates and delayed only the clear, through two inverters with 5 nA pull-ups. In the charge-against-phase bench at the system deck's step control (2 us maximum step, default tolerances, KLU), the clear was asserted correctly, but in the step where it was released the down flip-flop settled in its set state with its clock still high. dn then stayed asserted for the whole period.

The cause is in the step control. A flip-flop node of a few fF moves less charge than the default chgtol of 1e-14 C, so the truncation-error check never sees it, and the solver takes 0.4 to 0.6 us steps straight across the latch transitions. Inside such a step a cross-coupled latch has two consistent solutions, and Newton can land on either.

The detector was therefore rebuilt so that no loop closes through fast nodes alone. Each flip-flop is one state node (25 fF) whose every pull-up path passes through one 5 nA unit, so no step of 2 us can move it by more than 0.4 V, which is less than the distance to its sense threshold. The fast gates around it are combinational for a given state voltage, and each step then has one solution. The clear is timed by two more bounded nodes of the same kind. Crossover current is kept low by giving every gate that sees a slow node either a 5 nA pull-up or a series device that is off while that node moves.
