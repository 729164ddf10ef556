# chargepump: charge figures depend on simulator tolerances

Near zero phase error the pfd and pump first showed a charge step of 3 to 4 fC that changed sign between phase errors 10 ns apart. With reltol at 1e-5, abstol at 1e-14 and chgtol at 1e-18 the same points fall on a monotonic curve. Six copies of the pair in one deck at abstol 1e-16 stopped with a timestep too small, so 1e-14 is used. The switches' charge sharing is a few fC, which is the size of the integration error at the default tolerances. The pll_charge testbench sets the tight tolerances. Any figure of net charge per edge, or of the static phase offset, needs the same settings.

The charge-against-phase bench now runs at the system deck's own step control and default tolerances, and reads each charge as the voltage step on a 100 pF load, which the simulator integrates itself. Its charges are monotonic from -40 to +40 us at all three corners.
