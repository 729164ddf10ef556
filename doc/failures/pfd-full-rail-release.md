# pfd: full-rail gates with a starved release still lost the sequence

The starved detector was redrawn with full-rail static gates at L=0.5, with only the pull-up of the reset delay starved to one 5 nA unit, so that the clear is held for about 0.5 us after both flip-flops have cleared. With 1 ns maximum steps the charge-against-phase bench at tt gave the right pulses (-9.2 fC at -0.91 us, +4.0 fC at +1.09 us). At the system deck's own step control (2 us maximum step, default tolerances) the copy with the reference ahead was wrong: the late VCO edge set dn and cleared up inside one 10 ns step, clr never rose, and dn stayed asserted for the rest of the period, while the copy with the VCO ahead was right. The run was cheap (475 time points, 71 rejected, 5.2 Newton iterations a point for six copies over 21 us). The slow release alone is therefore not enough. The set edge of the second flip-flop must also be slow enough to take several steps before the clear acts on it, or the clear must be asserted through a path the step control sees. The design was not taken into the tree, and the starved detector stays in place until one of these is shown by the bench.
