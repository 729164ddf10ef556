# Kit devices with m=N shared one mismatch draw

The first netlists drew groups of unit transistors as one kit instance with m=N. In the kit's models an m=N
instance draws one threshold offset at one unit's sigma and gives it to all N copies, so the group's
mismatch was sqrt(N) too large. In mirrors and tails this inflated the filter-to-replica spread of every
mismatch sample.

Replacing each group by one device of the summed width was tried first and rejected for the mirrors. A DC
operating point of single devices at tt, run by hand with the sign-off's model files, showed how strongly
the kit's current density depends on width in weak inversion. At |VGS| = 0.45 V and L = 8 a pfet carries
3.6e-13 A/um at W = 2 and 4.2e-14 A/um at W = 20, and an nfet 3.6e-9 and 4.5e-9 A/um. One wide device
would therefore have changed the mirror ratios by up to three times. Fingers (nf) did not help either,
because a W = 4, nf = 2, L = 8 pfet stops the simulator on a negative saturation velocity.

Every current-setting unit is now a device of its own (gmc_bias, the OTA tails and loads, ngl_pair, the
V-to-I output mirror), so nominal currents are exactly those of the m=N netlists and each unit draws its own
offset. Cascodes, switches and bias diodes, whose current is set elsewhere, became one device of the summed
width (the bias and trim-mirror cascodes and switches, the comparator's resistor-gate diode, gm1's input
pair and nfet cascodes, and the OTAs' pfet cascodes). `signoff sim signoff/buntune.toml tuned --corner tt`
on the schematic gives +0.299% f0 error, 39.89 dB and Q 4.95 after the change, against +0.227%, 39.93 dB
and 4.95 before. The units add about 230 devices, and the same tuned run, alone on the machine, took 144 s against 102 s.
