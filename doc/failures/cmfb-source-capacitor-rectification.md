# cmfb: phase-advance capacitors on the pair sources shift the replica

## 1. Failure

With 5.4 pF MIM capacitors from the sense pairs' common sources to ctl, the cmfb loops showed 54 degrees at all three corners and the mismatch bench gave 0.51%. The tuned bench at tt then gave an untrimmed f0 error of -2.72%, against +0.33% before (schematic).

## 2. Cause

The capacitors hold each pair's source still at f0. Each sense device then sees the whole 70 mV swing of the replica's bp node as its gate-source voltage, and in weak inversion its mean current rises with the swing. The loop reads this as a common-mode error and moves the replica node off vcm, where ota_gm2's Gm is different. The filter runs at a far smaller swing, so its f0 does not move with it.

## 3. Fix

Fixed. The phase-advance capacitors go from the cmfb inputs to ctl instead, so the pair sources follow the input as before and the two pairs' responses to the swing cancel. The tuned bench at tt now gives +1.18% (schematic).
