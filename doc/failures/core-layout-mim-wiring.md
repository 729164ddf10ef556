# core layout: extracted MIM nets carry 7 to 10% more capacitance

The extracted core needs about 11% more bias current than its schematic for the replica to sit at 8 kHz
(94.0 nA against 84.5 nA at tt in the resonators bench). Magic puts 0.85 to 1.15 pF of wiring capacitance on
each of the eight MIM nets, which hold 10 to 12 pF.

About half of it is not wiring. For every MIM unit Magic also extracts the metal4 top plate against the metal3
bottom plate through the capm, 86.9 fF for a 31.5 um unit, on top of the kit's MIM device, although the
capm lies between the two plates and shields them. One unit extracted alone gives exactly this. The rest
comes from the metal5 lines that cross other nets' units and from the long metal3 tracks.

Both resonators carry the same overcount per unit, so the filter-to-replica ratio hardly moves (-0.42% on
the extraction and -0.83% on the schematic at tt), and the sign-off netlist is Magic's. The whole loop sees a
lower f0 for a given current, so the tuned and trimmed benches must be rerun on the extraction to confirm that
vctrl stays inside the pump's range.
