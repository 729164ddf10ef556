# pfd: the detector started a period behind

The first start circuit released the detector as soon as the count tripped, which happens in the window just
after a rising VCO edge. The detector then saw the next reference edge first and the next VCO edge almost a
period after the one that released it, so it read up to a full period of lag whatever the true phase. In a probe
of the cold start at tt with vctrl preset to its lock value of 1.052 V instead of vdd/2 (an ideal source in place
of the divider, schematic, extracted core), the VCO led the reference by 27 us at the release, but up stayed
asserted for about 98 us, vctrl rose by 0.34 V to 1.39 V, the replica ran 12% fast, and lock came only at
7.65 ms. With the vdd/2 preset the same netlist was still settling at 12 ms at tt and at ss_cold.

ready can now rise only while vco is low, so the detector starts on a falling VCO edge, half a period from the
next rising one, and reads the phase error within half a period. The charge-against-phase bench at tt starts
40 us after the fourth edge, on its falling edge, with unchanged charges, and the cold start at tt from the vdd/2
preset locks at 7.65 ms.
