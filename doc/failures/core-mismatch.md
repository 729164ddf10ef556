# core: filter-to-replica mismatch far beyond the trim range

The trimmed bench's mismatch samples (tt process at 0 C, fixed seeds) found the nearest code on every sample,
yet two of four samples ended at a rail of the trim: sample 2 at code 0 with +9.1% left, sample 3 at code 15
with -4.3% left. The untrimmed error on those dies is therefore about +19% and -13%, against the plan's
+-2% at 3 sigma. The likely cause is the small devices whose Gm sets f0: the weak-inversion degeneration
devices of ota_gm2 are W=1.4 L=8 (11 um2) and the tail units W=2 L=8, so a millivolt of threshold mismatch
moves each OTA's Gm by several percent, and four OTAs add up. The fix is to scale the gm2 devices and tail
units up in area by an order of magnitude (common-centroid in the drawn core) and to check the ratio with a
mismatch run of core alone; it is not done in the first circuit, so the mismatch row stays open.

The cause was in the netlists rather than in the device sizes. The gmc_bias chains, the OTA tails and loads
were m=N kit instances, and each such group drew one threshold offset at one unit's sigma
(`kit-multiplier.md`). With every unit a device of its own, the clean-clone `.ci/run` of commit 29332c0
(schematic) meets the trimmed mismatch row on all ten samples at 0 C and 70 C, from -1.14% to +0.83% after
trim, with codes from 2 to 13. The Gm devices were not resized.

A mismatch bench of the whole chain from itot through both trim outputs, both gmc_bias chains and the core
with its four common-mode loops (python3 benches/mismatch/run.py, 30 seeds, schematic, tt) put the untrimmed
f0 ratio's sigma at 6.2% with those netlists. After the trim mirror, gmc_bias and ota_gm2 were resized
(ota_gm2-mismatch, gmc_bias-chain-mismatch) it is 3.38%, and a fit on the four loops' common-mode offsets
explains 3.39% of it at about 0.6% per mV. The trim outputs (0.09%), the tail currents (0.24%) and the rest
(0.35%) are within their budgets, so the common-mode loops' offsets now set the spread and the row stays open.
