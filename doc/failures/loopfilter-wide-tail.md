# loopfilter: one wide tail device missed the resistor value

For R = 71 Mohm the tail was first cut to 7 nA as one W = 2.8 um, L = 8 um device, with the reference branch at
W = 1.4 um. The loopfilter_r bench at tt gave 79 Mohm, and a W = 4.2 um tail still gave 70 Mohm, where the two
W = 2 um units it replaced had given 49 Mohm. In weak inversion the narrow W = 2 um bias units carry more current
per width than a wider device, so the wide tail carried far less than its width ratio suggests. The tail is now
two W = 2 um units and the reference one unit, each at L = 12.3 um, which scales the bias units' current at their
own width: 70.1 Mohm at tt.
