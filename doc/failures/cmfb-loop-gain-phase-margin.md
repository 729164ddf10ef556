# cmfb: phase margin lost with the higher DC gain

## 1. Failure

The first cmfb with a half copy of the sensed side into ctl, built from large pfet cells (every pfet a stack of two W = 8.8, L = 20), cut the node common-mode spread to about 0.4 mV per loop. Its loops fell to 29 degrees on the lp and replica bp nodes and to 7 degrees on the filter bp node at tt (benches/cmfb.sp, schematic).

## 2. Cause

The copy leaves the ctl diode half a unit, which halves its transconductance and doubles the loop's crossover frequency. The pfet cells also add their gate capacitance to ctl and to the mirror input, so both poles moved down toward the 20 kHz crossover of the lp loops, and the loop phase at 10 kHz fell from -101 to -129 degrees. The filter bp loop, whose ctl also drives ota_gm1's 44 load units, crosses even higher.

## 3. Fix

Fixed. The ctl diode is one W = 3.5, L = 20 device, and a 0.6 pF MIM capacitor from each cmfb input to ctl carries the common mode past both poles. The four loops show at least 53.7 degrees at tt, ss_cold and ff_hot (schematic). A two-thirds copy needed 2 pF per input for 56 degrees, which lowered both resonators by 16%, so the half copy was kept.

That bench opened each loop with an inductor and drove the load side from a source, which read the loops high;
the filter bp loop later measured 44.73 degrees at ff_hot by double injection (`cmfb-bp-control-line.md`).
