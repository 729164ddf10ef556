# comparator: bp load changes when the test path is on

The input stage and the coupling network are the same in both modes, but the fast path's pair hangs on the coupled nodes gp and gn. From the small-signal run of the comparator_vco testbench at tt (schematic), the load on each bp pin at 8 kHz is 24.9 fF and 468 pS with test_en low. With test_en high it is -0.2 fF and 5.06 nS. The fast path has high gain at its balanced operating point, so the gate-drain capacitance of its pair is multiplied, and the linearized figure is large. In the transient the path is saturated except near each zero crossing, so the real effect on the filter in test mode is smaller. It has not been measured.

This is not fixed in the first cut. A buffer between gp and gn and the fast pair, on in both modes, would isolate the bp node at the cost of its current in clock mode. A cascode on the stage 1 pair, which removes the multiplication of its gate-drain capacitance, would cost no current.
