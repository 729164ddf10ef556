# core layout: MIM bottom plates on a net of their own

The first extraction of the drawn core failed LVS with 41 nets in the layout against 40 in the schematic.
All 46 active MIM units had their bottom plates on one unnamed metal3 net, and vss lacked them. The bottom
plates share one metal3 plane under the array, and the plane was meant to meet the vss track at the top of
the cascode channel. That channel holds no vss pin, because the cascode row taps to vdd, so its vss track
was only a stub under the vss riser, right of the array, and never reached the plane.

The vss track of the top channel now runs from the plane's edge to its riser, and the plane is painted down
over the track. `signoff extract` then matched the layout, and DRC in Magic and KLayout stayed clean.
