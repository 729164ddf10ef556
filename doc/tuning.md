# V-to-I and tuning range

## 1. Design

The V-to-I turns the loop filter's vctrl into itot, which the trim mirror copies into the replica and the filter. A fixed current and an nfet pair with a split tail share one pfet fold diode, so the diode carries the fixed current plus the pair's vctrl-side current, and four equal pfet units copy it into itot. The pair and its fold therefore run at a quarter of itot, which saves supply current, and the loop absorbs any error in the copy ratio. The pair's sources are joined by a chain of triode nfets whose gates follow the vctrl-side source through a pfet follower. The chain's overdrive then tracks the nfet threshold at every corner, and it grows as the pair steers toward a high itot, where the slow and hot corners lock. The reference side of the pair sits at vdd/2 and has a quarter of the input's W/L, so the pair balances about 45 mV below vdd/2 and the nominal die locks near 0.85 V.

The nominal current is the itot that puts the replica at 8 kHz at tt, 27 C and 1.8 V, 106.7 nA. With the first V-to-I the tuned bench found 8 kHz at vctrl = 1.0516 V (`signoff sim signoff/buntune.toml tuned --corner tt`), where that circuit gave 106.7 nA in a DC sweep of bias, vtoi and trim_mirror. The vtoi block bench puts the same current at 0.834 V with the new circuit, and the tuned bench finds 0.834 V.

The design values are listed below.

| Item | Value |
|---|---|
| Fixed current (bias) | 10.0 nA, one unit of the reference mirror, 40 nA in itot |
| Split tail (bias) | 2 x 17.6 nA, two W = 3.6 um units a side, up to 141 nA in itot |
| itot over 0 to 1.5 V | 40 to 190 nA (0.38 to 1.78 of nominal) |
| Copy ratio | 4, four pfet units W = 100 um, L = 1 um against one |
| Input pair | nfet W = 4 um, L = 2 um (vctrl side), W = 1 um, L = 2 um (reference side) |
| Degeneration | 18 nfets W = 0.42 um, L = 16 um in series, about 690 squares |
| Gate follower | two pfets W = 0.42 um, L = 16 um in series, fed with 0.175 of the fold current (4 to 6 nA) |
| Reference | vdd/2 from two stacked pfet diodes |

## 2. Tuning range

The replica's frequency at both ends of the charge pump's range, the vctrl that the tuned bench finds for 8 kHz at code 8, and K_osc on the segments of the tuning bench on either side of that vctrl are given below for the four corners. Every figure comes from the extracted core with every other block as a schematic, from `signoff sim signoff/buntune.toml tuning --corner C` and `signoff sim signoff/buntune.toml tuned --corner C`. The rows tuning_range_top (at least 8800 Hz at 1.4 V) and tuning_range_bottom (at most 7200 Hz at 0.3 V) hold at all four corners.

| Corner | f at 0.3 V | f at 1.4 V | vctrl at 8 kHz | K_osc below and above the lock |
|---|---|---|---|---|
| tt | 3512 Hz | 12428 Hz | 0.834 V | 14.43 and 16.05 kHz/V |
| ss_cold | 3298 Hz | 11337 Hz | 0.825 V | 14.56 and 13.64 kHz/V |
| ff_hot | 3953 Hz | 12790 Hz | 0.859 V | 11.22 and 14.24 kHz/V |
| ss_hot | 3139 Hz | 10150 Hz | 0.909 V | 9.56 and 10.19 kHz/V |

The first V-to-I topped out at 7350 Hz at ss_hot, below the reference, so that corner could not lock. The tuned bench now finds the ss_hot control voltage at 0.909 V, inside the pump's range.

## 3. K_osc over the span

The tuning bench starts the replica once from a supply ramp at vctrl = 0.85 V, then steps vctrl and resumes the same transient. Each frequency is read over four periods after two periods of settling (at least 0.2 ms) and the amplitude check. On the previous sizing (19 chain devices, 7.0 nA fixed), a run of the same bench at tt with eight periods of each moved the readings from 0.575 to 1.4 V by at most 0.04%. K_osc on each segment between the readings is given below (kHz/V, same runs as section 2).

| Segment | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| 0.3 to 0.575 V | 4.67 | 5.33 | 4.78 | 6.84 |
| 0.575 to 0.7 V | 10.36 | 11.51 | 7.43 | 7.48 |
| 0.7 to 0.85 V | 14.43 | 14.56 | 11.22 | 9.56 |
| 0.85 to 1.0 V | 16.05 | 13.64 | 14.24 | 10.19 |
| 1.0 to 1.125 V | 10.82 | 5.74 | 13.50 | 7.16 |
| 1.125 to 1.4 V | 1.50 | 0.68 | 3.96 | 1.23 |

The largest K_osc at any corner is 16.05 kHz/V (tt, 0.85 to 1.0 V). The segments that hold the four lock points give 10.19 to 16.05 kHz/V. Above 1.125 V the pair is fully steered and itot saturates, a region the loop leaves once it has acquired. The tuning bench takes 83 to 108 s of analysis a corner (7306 to 8810 time points).

The vtoi block bench's K_osc is 8 kHz times the relative slope of itot. The replica's frequency grows as about itot^0.8, so the replica's own K_osc at the lock is 0.75 to 0.82 of that figure (see the note vtoi-kosc-replica-law). The block bench also reads a phase lag of 1.0 to 1.1 degrees at 720 Hz and 2.8 to 3.0 degrees at 2 kHz at the nominal current, from the follower's node on the degeneration gates, and 11 to 14% less transfer at 10 kHz than at DC.

At 0.3 V the replica carries 0.38 to 0.43 of the nominal current. The bench reads it at 35.5 mV peak at ff_hot and 41 to 66 mV at the other corners. The amplitude is still falling from its level at 0.575 V when it is read, so the ff_hot reading has little margin to the 30 mV check (see the note vtoi-bottom-amplitude).

## 4. Lock points and headroom

The lock points of every corner, mismatch included, lie at 0.78 to 1.31 of the nominal current. The vtoi block bench (`signoff sim benches/blocks/crossings.toml vtoi --corner C`, schematic of bias, vtoi and trim_mirror) gives the following at the four corners.

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| itot at 0.3 V, against nominal | 0.384 | 0.376 | 0.434 | 0.425 |
| itot at 1.4 V, against nominal | 1.739 | 1.702 | 1.776 | 1.731 |
| itot at 0.85 V | 110.9 nA | 121.9 nA | 103.4 nA | 123.8 nA |
| Steering at 0.78 of nominal | 30.6% | 31.9% | 29.2% | 30.6% |
| Steering at 1.31 of nominal | 70.5% | 73.1% | 67.9% | 70.6% |
| Lowest tail VDS over the lock points | 0.268 V | 0.197 V | 0.330 V | 0.205 V |
| Input VDS at vctrl = 1.4 V | 0.292 V | 0.160 V | 0.442 V | 0.248 V |
| Copy VSD at vctrl = 1.4 V | 0.807 V | 0.616 V | 1.032 V | 0.767 V |

The span covers the 0.72 to 1.45 of nominal that the tuning-range budget asks for at every corner. At the four crossed corners of benches/blocks/crossings.toml it runs from 0.38 to 0.43 of nominal at 0.3 V to 1.70 to 1.78 at 1.4 V, with the steering at the lock points between 29% and 73%. The input device keeps at least 0.16 V of VDS at 1.4 V and 1.7 V of supply, so the pair and its fold stay in saturation over the pump's range.

## 5. Supply current

The V-to-I draws 158.6 nA at the nominal lock at tt (vtoi block bench, its own supply source). This is itot itself, the fold's 10 nA plus the pair's vctrl-side current, the reference side, the follower and the vdd/2 divider. The first V-to-I drew 234.6 nA at its nominal lock in a DC sweep of the same form, so the macro's current falls by about 76 nA. The figure is 156 to 167 nA at the other corners.

## 6. Open items

The tuning bench was run at the four corners only, not at the crossed corners, and on the nominal die only. The mismatch samples' lock points come from the trimmed bench (README section 2), and a mismatch run of the V-to-I alone was not made. With the loop's Gear integration and its detector start, the whole circuit locks at all four corners and draws 3.71 uA at tt (README section 2), and tests/test_kick.py passes again on the final netlist (doc/failures/tuned-no-kick-start.md).
