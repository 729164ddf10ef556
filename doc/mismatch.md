# buntune filter-to-replica mismatch

## 1. Design

The filter and the replica resonator each take their f0 from the Gm of two ota_gm2 cells, and in weak inversion that Gm follows the tail current. Any device that sets the current of one resonator and not the other therefore enters the untrimmed f0 ratio directly, at about 3% per mV of threshold offset. The chain has been cut to one matched stage between the shared input and each resonator's tails.

| Stage | Devices in each resonator | Area in each resonator | Threshold sigma |
|---|---|---|---|
| trim_mirror output (code 8) | pfet_01v8, 20 devices of W = 72, L = 20 (one of ibf's is 53.8 um, another 16.96 um) | 28,800 um2 | 0.035 mV |
| gmc_bias tail diode | nfet_01v8, four W = 49.6, L = 20 in series | 3,970 um2 | 0.053 mV |
| ota_gm2 tails, per OTA | nfet_01v8, stacks of two L = 20 (W = 21.3, 21.3, 28.35) | 2,850 um2 | 0.063 mV |
| ota_gm2 degeneration, per OTA | nfet_01v8, two stacks of two W = 5.3, L = 20 | 424 um2 | 0.23 mV per half |
| ota_gm2 input pair, per OTA | nfet_01v8, W = 8, L = 20 | 320 um2 | 0.27 mV per device |

The trim mirror's outputs are pfets, so ibf and ibr are sourced straight into the tail diodes and no mirror of gmc_bias's own sits between them. The nfet input diode, its copy and the pfet diode are shared by both outputs and scale them alike. The pfet gate line carries about 140 pF, so an nfet follower with a 100 nA sink drives it from the diode's drain, and the bias settles 1.6 ms after the supply ramp. The kit's models have no nfet or pfet longer than 20 um, so longer devices are series stacks. Their current density changes with width, so every width was set at the 85 nA operating point at tt. The table below gives the trim mirror's ratios against code (benches/blocks/trim_mirror.sp, schematic, tt, itot = 80 nA, outputs at 0.5 V).

| Code | ibf/ibr | Ideal |
|---|---|---|
| 0 | 0.90004 | 0.90000 |
| 1 | 0.91255 | 0.91250 |
| 8 | 1.00012 | 1.00000 |
| 15 | 1.08773 | 1.08750 |
| 8, test mode | 0.99384 | 0.99375 |

ibr is 1.0001 of itot, and ibf/ibr changes by less than 0.01% for outputs between 0.3 V and 0.8 V.

## 2. Testbench

The bench simulates itot (85 nA, ideal source) through trim_mirror at code 8, both gmc_bias cells and the core, with gm1, gm4, the four common-mode loops and the replica's ngl_pair as in the plant. The filter carries its 2 pF loads and its inputs are held at 0.9 V through 50 kohm. After an operating point, an AC sweep from 5.5 kHz to 10 kHz drives a differential current into each resonator's bp nodes, and each f0 is taken where the imaginary part of the bp admittance crosses zero. That point does not depend on the damping, so the marginally stable replica reads as well as the filter. The kit's threshold and MIM mismatch is switched on as signoff does it (MC_MM_SWITCH=1, .option seed=N), seeds 1 to 30, tt, 27 C, schematic.

    python3 benches/mismatch/run.py              # 30 seeds, about 2.5 minutes on one core
    python3 benches/mismatch/ota_gm2.py 1 2 3    # Gm spread of 30 ota_gm2 copies per seed

Each sample's spread is split into the trim outputs (ln ibf/ibr), the tail currents against the trim outputs (the geometric mean of each resonator's two ota_gm2 tail sums), and the remainder. A least-squares fit of the remainder on the four loops' common-mode offsets (node common mode against vcm) separates their share from Gm per current and the capacitors.

## 3. Results

The table below gives the 1-sigma spread of the untrimmed filter-to-replica f0 ratio over the 30 seeds (python3 benches/mismatch/run.py, schematic, tt). The first column is the netlist before the ota_gm2 and gmc_bias resizing, the second is after it, and the third adds the cmfb cell with its half copy (section 4).

| Contributor | Budget | First | Resized bias | Present |
|---|---|---|---|---|
| trim_mirror outputs | 0.15% | 0.16% | 0.09% | 0.09% |
| gmc_bias chain and ota_gm2 tails | 0.45% | 3.42% | 0.24% | 0.20% |
| Gm per current of the four ota_gm2, MIM | 0.41% | 1.16% | 0.35% | 0.37% |
| common-mode loop offsets | none | 4.80% | 3.39% | 0.53% |
| total | 0.7% | 6.20% | 3.38% | 0.67% |

The fitted slopes are -0.48, -0.58, +0.58 and +0.73% per mV for the filter bp, filter lp, replica bp and replica lp nodes, and the node common mode spreads by 0.45 mV to 0.51 mV (1 sigma) against vcm. The nominal ratio is +0.85% (filter 7248.1 Hz, replica 7186.4 Hz at 85 nA), and the mean over the seeds is +0.82%. Both resonators sit about 8% lower than before, because each node now carries the cmfb's sense gate and 0.6 pF of phase-advance capacitance. The Gm spread of a single ota_gm2 is given below (python3 benches/mismatch/ota_gm2.py, 30 copies per seed, inputs and outputs at vcm, vbn = 0.5007 V).

| Seed | Gm sigma |
|---|---|
| 1 | 0.410% |
| 2 | 0.373% |
| 3 | 0.267% |
| pooled, 90 copies | 0.351% |

The former cell (W = 1.4 um degeneration, W = 2 um tail units) gave 1.58% with seed 1.

## 4. Common-mode loops

Each cmfb holds its node's common mode on vcm only to within its own offset, and ota_gm2's Gm follows that offset. The former cell (W = 2, L = 4 sense devices, one W = 2, L = 8 pfet diode) left 2.1 mV to 2.9 mV per loop. Its pfet diode alone gave 2 mV, because the loop's DC gain from the ctl current to the node common mode is only that of one sense pair, and the ota_gm2 loads on the lp control line added 0.6 mV the same way.

The present cell returns half of the sensed-side current into ctl through a pfet copy, so the ctl diode carries half a unit and the DC gain is three times higher. The table below lists its devices and the share of each group in the node common mode, from operating points with 1 mV in series with each gate (schematic, tt, filter lp loop).

| Group | Devices | Threshold sigma | Common mode per mV of threshold |
|---|---|---|---|
| sense pairs | nfet_01v8, four W = 8, L = 20 | 0.27 mV | 0.50 |
| tails | nfet_01v8, two stacks of two W = 7.3, L = 20 | 0.28 mV per device | 0.13 to 0.17 |
| sensed-side diode | pfet_01v8, two stacks of two W = 8.8, L = 20 | 0.44 mV per device | 0.09 to 0.12 |
| half copy | pfet_01v8, one stack of two W = 8.8, L = 20 | 0.44 mV per device | 0.19 to 0.25 |
| ctl diode | pfet_01v8, W = 3.5, L = 20 | 0.70 mV | 0.44 |
| ota_gm2 loads on ctl, per side of five | pfet_01v8, W = 2, L = 8 | 0.65 mV | 0.22 |

A 0.6 pF MIM capacitor from each input to ctl keeps the loops stable, because the higher gain and the larger pfets put two poles near the crossover; the filter's bp control line, which also drives gm1's loads, has 0.3 pF more from each output (`doc/failures/cmfb-bp-control-line.md`). The cmfb bench's margins are in the datasheet. At tt every node sits 0.42 mV above vcm, alike in filter and replica. The four cmfb cells draw 187 nA at tt, as before.

The tuned bench gives the figures below with the present cell (signoff sim signoff/buntune.toml tuned --corner C, extracted core with schematic leaves). Before the cmfb change it gave +0.33%, 39.17 dB and Q = 4.52 at tt.

| Corner | Untrimmed f0 error | Gain | Q | vctrl | Replica amplitude |
|---|---|---|---|---|---|
| tt | +1.18% | 39.35 dB | 4.26 | 1.052 V | 62.2 mV |
| ss_cold | +1.94% | 39.94 dB | 4.42 | 1.065 V | 73.3 mV |
| ff_hot | +0.49% | 38.85 dB | 4.17 | 1.109 V | 47.7 mV |

## 5. Open items

The total of 0.67% meets the 0.7% budget with little margin, and the common-mode loops still take 0.53% of it. The sense pairs (0.27 mV) and the ctl diode (0.31 mV of node common mode) are the largest parts left. A two-thirds copy with 2 pF of phase-advance capacitance per input gave about 0.35 mV per loop, but it moved both resonators down by 16% and pushed vctrl to 1.165 V at tt, so it was not kept. The larger ota_gm2 degeneration also advances the phase of Gm by 10 mrad at 8 kHz, which lowers the filter's Q by about 9%, and the cmfb's phase-advance capacitance lowers it further to 4.26. The gain at ff_hot keeps only 0.35 dB from its lower limit.

## 6. After the Q and gain change

gm4 was then set for Q = 5 (six pair devices on sixth-unit lines) and the ngl_pair tail cut to 0.43 of a unit. The same 30 seeds give a ratio sigma of 0.734% against the 0.7% budget, a mean of +1.10% and a nominal ratio of +0.92% (`make mismatch`, schematic, tt, itot 85 nA). The common-mode loops take 0.60% of it, the bias chain and tails 0.21%, the trim mirror 0.093% and Gm per current with the capacitors 0.27%. The fitted common-mode slopes are -0.60, -0.53, +0.84 and +0.52% per mV for the filter bp, filter lp, replica bp and replica lp nodes. The budget is missed and listed in signoff/pending.

## 7. After the extra phase advance on the filter's bp control line

The filter's bp nodes then gained 0.3 pF each to ctlbp, and the replica's bp nodes two 5.925 um caps across
them. Each seed's draws follow the order of the netlist's devices, so the new MIM instances give seeds 1 to 30
other devices than before. With the four caps as ideal capacitors of the same values, which draw nothing, the
same 30 seeds give 0.7342% against 0.7340% before. With the MIM devices, seeds 1 to 100 give a ratio sigma of
0.726% (0.564% over seeds 1 to 30 alone), a mean of +0.91% and a nominal ratio of +0.91%; the common-mode loops
take 0.60% of it, the bias chain and tails 0.22%, the trim mirror 0.099% and Gm per current with the capacitors
0.30% (`python3 benches/mismatch/run.py --samples 100`, schematic, tt, itot 85 nA). The budget is still missed.
