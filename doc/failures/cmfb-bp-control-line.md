# cmfb: filter bp loop below 45 degrees, and read high by its bench

## 1. Failure

The filter's bp common-mode loop had 44.73 degrees of phase margin at ff_hot, crossing over at 36.5 kHz, against
the 45 of cmfb_stability. It had 47.32, 55.28 and 51.58 degrees at tt, ss_cold and ss_hot (signoff sim of the
cmfb bench of 26ab3c3 at each corner, extracted core, other blocks from schematic). The bench before it,
benches/cmfb.sp, had printed 52.65 degrees as the worst of the four loops at ff_hot, and the clean-clone run of
3da124a 53.3, 54.6, 52.7 and 54.7 degrees at the four corners.

## 2. Cause

The bench: benches/cmfb.sp opened each loop with a 1 MH inductor and forced the load side from an AC source
through 1 F, reading -v(ctl)/v(load). The cmfb's output then drove none of the gate capacitance on its control
line, so the control line's pole read far too high. The same deck with only the filter bp loop taken by double
injection gave 44.35 degrees at ff_hot.

The circuit: ctlbp drives gm1's 40 load units as well as ota_gm2's 10, five times the gate area on the replica's
bp line or on either lp line. Its pole lies at a few kHz, so the loop's phase falls to -156 degrees near 10 kHz
before the cell's 0.6 pF of phase advance per input lifts it again. With five times the load transconductance
the loop also crosses over higher, at 36.5 kHz, where its phase had only come back to -135 degrees (the loop's
return ratio from that run at ff_hot).

## 3. Fix

The bench: benches/cmfb.py brings the plant to each corner's lock as the tuned bench does, cuts each control
net in a generated copy of buntune_plant between the cmfb output and every gate it drives, and combines a series
voltage and a shunt current injection there (Middlebrook), all four loops closed. The row
cmfb_filter_bp_ff_hot keeps the filter bp loop at ff_hot in view.

The circuit: 0.3 pF more MIM (12 x 12 um) from each filter output to ctlbp, in biquad.spice, so the loop crosses
over on the capacitive path: 61.49 degrees at ff_hot on the filter bp loop (clean-clone run of f2426f6). Each
filter bp node carries 0.3 pF more in the differential mode. The replica gets the same differential load from
two 5.925 um caps across rbp, one each way round, which leave its common mode alone. Both resonators move down
by about 1% together and the tuned vctrl rises by about 6 mV.

Tried at ff_hot and not kept (signoff sim of the cmfb bench, each on its own copy of the design):

1. gm1's loads at W = 1, L = 4, a quarter of the gate area: 53.9 degrees on the filter bp loop, but those units
   carry more current at the loads' VSG than the W = 2, L = 8 units that the cmfb's diode is scaled to. At tt the
   bp common mode sat 13 mV above vcm and the tuned f0 error went to -7.0%.
2. A filter bp cmfb with twice the tails and twice every pfet: 37.6 degrees. The sense transconductance raised
   the crossover as much as the faster control line helped, and it moved the phase-advance zero up.
3. Twice the phase-advance capacitance in both bp cells: 72.1 degrees on the filter bp loop, but the replica's lp
   loop fell from 47.37 to 43.38 degrees through the replica's bp common-mode response. With the filter's cap
   alone and the replica matched by caps to ground, the replica's lp loop had 46.86 degrees. Matching across
   rbp leaves it at 47.34, and 0.3 pF instead of 0.6 pF costs the resonators half as much for the same worst
   loop.

The filter-to-replica mismatch with the new caps as ideal capacitors, so that each seed draws the same devices
as before, is 0.7342% against 0.7340% over seeds 1 to 30 (`make mismatch`, schematic, tt). The input-referred
noise is 104.98 nV/rtHz against 105.19 at tt (signoff sim of the noise bench).

In the clean-clone run of f2426f6 the worst of the four loops has 49.13, 54.09, 47.34 and 51.63 degrees at tt,
ss_cold, ff_hot and ss_hot, the replica's lp loop in each case, and the filter's bp loop 64.15, 70.41, 61.49 and
68.21 degrees.
