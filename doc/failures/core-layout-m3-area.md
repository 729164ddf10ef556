# core layout: metal3 pads below the minimum area

The first drawing of MIM units inside the OTAs, from an intermediate ota_gm2 with two per OTA, failed DRC
in both decks (met3.6 in Magic, m3.6 in KLayout) at every unit. The top plate of each unit is taken up to
a via3 just above its bottom plate and handed to metal2 through a stacked via2. The metal3 between the two
vias was only what the via procedures paint, 0.42 by 0.32 um (0.134 um2), against the 0.24 um2 that
metal3 needs.

Each such stack now gets a 0.6 by 0.42 um metal3 pad (0.252 um2). DRC is clean again, and the pads add no
device and no net.
