# trim_mirror: pfet switches barely on

## 1. Failure

The first hand-written trim mirror with pfet outputs gave a test-mode ratio of 0.9595 at code 8 against 0.99375, and bit 3 carried 8.05 units instead of 8 (benches/blocks/trim_mirror.sp, schematic, tt).

## 2. Cause

Each step was switched by a pfet between its cascode and ibf, with its gate pulled to vss. The cascode drains sit near 1 V and a long pfet of this kit only reaches moderate inversion at |VGS| of about 1 V, so a switch carrying a few nA dropped up to 0.46 V. The cascodes above were pushed into triode, and the unit drains moved. In test mode the dump pfet to vss was as weak, and the half unit found its own level.

## 3. Fix

Fixed. Every switch is an nfet with its source on the output, which sits at the gmc_bias tail diode's 0.5 V, so an asserted gate gives 1.3 V of VGS. The select logic keeps its output inverters to drive them. The test-mode ratio is now 0.99384 and code 8 gives 1.00011 (same bench).
