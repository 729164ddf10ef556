# vtoi: pfet input pair does not fit at 1.7 V

The first vtoi used a pfet pair with split pfet tails, so that the reference-side drain could source itot straight into the trim mirror. The kit's pfet_01v8 needs a VSG of 0.85 to 1.0 V at 10 to 40 nA, even at W/L = 10 (hand run at tt, ss_cold and ff_hot). With the reference at vdd/2, the pair's sources sat at 1.8 V or more at ss, 0 C, 1.7 V, above the supply, and the pfet current sources collapsed.

The pair is now an nfet pair, whose sources sit near 0.42 V at lock. Its vctrl-side drain is folded by a pfet diode that also carries the fixed 40 nA, and a 1:1 pfet copy sources itot into the trim mirror. The fold costs one extra itot branch (about 80 nA at lock).
