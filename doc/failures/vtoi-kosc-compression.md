# vtoi: K_osc halves at the high lock current

With the degeneration nfets' gates tied to vdd, K_osc at itot = 106 nA was 6.2 to 6.8 kHz/V against 12.4 to 13.1 kHz/V at 80 nA (schematic, hand sweep at the three corners), well under the lower limit of 9 kHz/V. Two effects add up. The pair's 1/gm on the starved reference side grows as the pair steers, and the triode chain's resistance rises because its sources follow vctrl upward while its gate stays fixed.

The chain's gates are now driven by a pfet follower from the vctrl-side source, so the gate rises with vctrl and the chain's resistance falls as the pair steers toward high itot. K_osc now stays between 11.5 and 18.7 kHz/V from 62 to 106 nA at all three corners.
