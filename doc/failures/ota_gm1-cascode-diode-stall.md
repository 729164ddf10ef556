# ota_gm1: long cascode-bias diodes stalled the supply ramp

The first cascode-bias diode of gm1 was two W=1 L=20 nfets in series. From a supply ramp, the whole filter took thousands of 1 ns steps, with about 27 Newton iterations each, while the supply was below 0.2 V: 2 ms of the system transient took 14 minutes and still had not passed 4 us. From a settled operating point the same circuit ran normally. Replacing the two diodes with five W=1 L=8 in series keeps the same current density (the pair keeps 0.17 to 0.20 V across it at all three corners) and the ramp now runs in 188 steps for the first 300 us. Devices of L=20 are avoided where a node floats at power-up.
