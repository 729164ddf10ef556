# trim_mirror: DIBL error between diode and outputs

With a plain diode input, the 80 units of the diode ran at VDS = 0.36 V and the output units near 1.0 V. In weak inversion the L = 20 um units still showed enough drain dependence to make ibr 10% larger than itot at tt (hand run). The bias block showed the same effect, with its 10 nA outputs 14% high at 1.8 V.

Both blocks then used a stacked diode: a cascode diode above the unit diode sets the gates of cascodes on every output, so every unit runs at the diode's own VDS. ibr was within 0.4% of itot and each 10 nA bias output within 0.1% at all three corners (blk_trim_mirror and blk_bias, schematic). The trim mirror's outputs are now pfets, and their cascode gates come from a stacked diode of their own (see trim_mirror-cascode-line).
