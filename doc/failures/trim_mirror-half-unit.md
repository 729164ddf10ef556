# trim_mirror: half unit not half

The half unit was first built as two units in series, which carried 0.546 of a unit at tt (0.537 at ss_cold, 0.556 at ff_hot). A unit of half the width carried 0.445. Neither long-channel scaling holds in the kit's models at 1 nA, and the error showed as a test-mode ratio of 0.9945 against 0.99375.

The half unit is now one full unit whose drain feeds two equal cascodes, so each cascode carries half of it by symmetry. One half always goes to ibf. The other goes to ibf in normal mode and is dumped in test mode, so the unit itself never changes state. The test-mode ratio at code 8 was 0.99391 at tt (blk_trim_mirror, schematic). With the pfet outputs the split unit is a pfet feeding two pfet cascodes, its dump goes to vss, and the ratio is 0.99384.
