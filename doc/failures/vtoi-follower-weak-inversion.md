# vtoi: K_osc falls when hot with a starved gate follower

The first sizing of the wider V-to-I (7.5 nA fixed, 2 x 20 nA split tail, 4:1 copy, 20 chain devices) kept the old gate drive: one L = 16 pfet follower fed at 1/80 of the fold current, about 0.3 nA. Its VSG in deep weak inversion was 0.85 V at tt and 0.77 to 0.80 V at 70 C, so the chain's nfets ran at about 0.15 to 0.2 V of overdrive, and that overdrive fell when hot. At the nominal lock current (107 nA) the K_osc estimate from itot (8 kHz times the relative slope of itot) was 12.7 kHz/V at tt and 13.9 at ss_cold, but 8.7 at ff_hot and 7.7 at ss_hot. At 0.78 of nominal it fell to 3.5 and 5.6 kHz/V at the two hot corners (DC sweep of bias, vtoi and trim_mirror, schematic).

The follower is now two L = 16 pfets in series, fed with 0.175 of the fold current (4 to 6 nA over the lock points), for a VSG of 0.88 to 1.02 V. The chain's overdrive at its vctrl-side end is then 0.33 to 0.38 V over the lock points at all four corners, because the follower's pfet threshold and the chain's nfet threshold move together. The remaining spread comes from mobility and the replica's own need, which rises by 27% from tt to ss_hot.
