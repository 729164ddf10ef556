# Tuning loop

The tuning loop is a charge-pump PLL. The phase-frequency detector compares the buffered 8 kHz reference with the
VCO clock from the replica's comparator, the pump drives vctrl, and a lead-lag filter (C1 in series with the
resistor transconductor from vctrl to ground, C2 from vctrl to ground) holds it. vctrl sets itot through the
V-to-I, and the trim mirror and the replica's gmc_bias carry it to the replica's tails. Between vctrl and the
tails lie two slow nodes: the trim mirror's gate line pd (about 140 pF of pfet gate) and the replica's tail bias
rvbn (about 57 pF on the gmc_bias diode). Their poles, near 6 kHz at every corner, set how high the loop may
cross over, so the crossover was brought down from about 790 Hz to about 600 Hz at the largest K_osc. The gate
line keeps its follower, and the detector now starts only after the VCO clock runs, with C1 preset.

Every figure below comes from the schematic of the loop blocks with the core simulated from its extraction, and
names the run behind it. The block benches run through `signoff sim benches/blocks/crossings.toml BENCH
--corner C`, the cold starts through `signoff sim signoff/buntune.toml system --corner C`.

## 1. Design values

The loop is built from the following values.

| Part | Value | Cell |
|---|---|---|
| Pump current Ich | 2.5 nA up and down, half a 5 nA bias unit (W = 2 um, L = 16 um) | chargepump |
| Series resistor R | 71 Mohm, a well-driven pfet pair with a 7 nA tail | loopfilter |
| C1 | 20.0 pF, eleven 30 x 30 um MIM units | loopfilter |
| C2 | 0.52 pF, one 16 x 16 um MIM unit (C1/38) | loopfilter |
| Gate-line driver | nfet follower W = 40 um, L = 1 um, sinking 124 nA at tt, 5 pF on px | trim_mirror |
| Detector start | on the falling VCO edge after about four rising edges that follow the comparator's hold | pfd |
| Preset | vctrl at vdd/2, rnode at the transconductor's rest level, until the detector starts | loopfilter |

The three routes to 45 degrees compared as follows. The poles measured in section 2 at about 6 kHz include the
gmc_bias node, which a faster gate-line driver cannot move, so a driver at 30 kHz would still leave about 40
degrees at the former 790 Hz crossover. Halving the output units' gate area moves only the gate line and changes
the narrow units' current per width, which sets the trim steps. The crossover was therefore lowered, with C2
taken to C1/38 for part of the margin, and the follower kept at its current.

## 2. Poles between vctrl and the tails

The tail AC bench (`tail_ac`) takes vctrl to each corner's lock point from the tuned bench (code 8), applies an
AC signal on vctrl and reads the replica's tail bias rvbn, whose small-signal part is proportional to the tail
current. The gate line pd behaves as a pole pair inside the follower's loop, and its natural frequency and
damping come from its -90 degree point and its peak. A second AC run drives a current into rvbn alone and gives
the gmc_bias node's own pole.

The bench gave the following poles on the final netlist (`signoff sim benches/blocks/crossings.toml tail_ac`,
lock points from `signoff sim signoff/buntune.toml tuned`).

| Corner | vctrl | Tail diode current | First pole, vctrl to rvbn | Gate line pair | gmc_bias node | Phase at 500 Hz, 720 Hz |
|---|---|---|---|---|---|---|
| tt | 0.838 V | 107.8 nA | 6.15 kHz | 5.69 kHz, damping 0.37 | 6.32 kHz | -8.0, -11.6 deg |
| ss_cold | 0.828 V | 114.0 nA | 6.15 kHz | 5.60 kHz, damping 0.39 | 7.07 kHz | -7.9, -11.5 deg |
| ff_hot | 0.865 V | 106.6 nA | 6.46 kHz | 6.07 kHz, damping 0.35 | 5.67 kHz | -7.9, -11.5 deg |
| ss_hot | 0.915 V | 136.9 nA | 6.86 kHz | 6.72 kHz, damping 0.40 | 7.00 kHz | -7.2, -10.5 deg |

The gmc_bias node's pole lies near 6 kHz, not near the 16 kHz first estimated, because rvbn carries about 57 pF
of tail gate. The loop equations below take the pole pair and the gmc_bias pole as measured. The V-to-I adds
about 1 degree of lag at 720 Hz from its follower node (doc/tuning.md, section 3), which the equations leave out
and which the margins below cover several times.

## 3. Phase margin

The open-loop gain from the detector's phase error to the VCO's phase is

    G(s) = Ich · K_osc · Z(s) / s · T(s) · exp(-s · Tref / 2)
    Z(s) = (1 + s·R·C1) / (s · (C1 + C2) · (1 + s·R·C1·C2 / (C1 + C2)))
    T(s) = 1 / (1 + s/ωv) · ωn² / (s² + 2·ζ·ωn·s + ωn²)

with K_osc in Hz/V, Tref = 125 us (the detector samples once a reference period, taken as half a period of
delay), ωv the gmc_bias pole and ωn, ζ the gate line's pair. `buntune/loop.py` evaluates it
(`tests/test_loop.py` checks it on loops of known margin). K_osc is taken twice: as the
largest value that the tuning-range bench measures on the segments that hold each corner's lock
(`signoff sim signoff/buntune.toml tuning`, doc/tuning.md) and as 21 kHz/V, the top of the 9 to 21 kHz/V window
that the loop is sized for. Ich is the mean of the static up and down currents at vctrl = 0.9 V (`pll_charge`),
R the small-signal value (`loopfilter_r`), and C1 and C2 follow the corner's MIM capacitance (nominal, +11.5%
high, -11% low).

The margins are these.

| Corner | Ich | R | C1, C2 | Zero, C2 pole | K_osc measured | Crossover, phase and gain margin | At 21 kHz/V |
|---|---|---|---|---|---|---|---|
| tt | 2.56 nA | 70.1 Mohm | 20.0, 0.52 pF | 114 Hz, 4.46 kHz | 15.91 kHz/V | 455 Hz, 52.4 deg, 11.8 dB | 592 Hz, 48.5 deg, 9.4 dB |
| ss_cold | 2.56 nA | 68.1 Mohm | 22.3, 0.58 pF | 105 Hz, 4.12 kHz | 14.43 kHz/V | 402 Hz, 54.3 deg, 12.9 dB | 574 Hz, 49.6 deg, 9.6 dB |
| ff_hot | 2.55 nA | 75.6 Mohm | 17.8, 0.46 pF | 118 Hz, 4.65 kHz | 14.73 kHz/V | 454 Hz, 52.1 deg, 12.0 dB | 634 Hz, 46.9 deg, 8.9 dB |
| ss_hot | 2.56 nA | 75.3 Mohm | 22.3, 0.58 pF | 95 Hz, 3.72 kHz | 10.11 kHz/V | 315 Hz, 56.6 deg, 15.5 dB | 627 Hz, 48.3 deg, 9.1 dB |

The former values (Ich = 5 nA, R = 50 Mohm, C2 = 1 pF) give 34.7 degrees at tt with the poles of the earlier
netlist.

## 4. Pump and resistor

The charge-against-phase bench (`pll_charge`) and the resistor bench (`loopfilter_r`) gave the following
figures. The pump's static currents are read at vctrl = 0.6, 0.9 and 1.2 V, and the transconductor's current for
a 0.6 V step in each direction is its capacity.

| Corner | Up, dn at 0.6 V | Up, dn at 0.9 V | Up, dn at 1.2 V | Worst mismatch | Gain up, dn (charge slope) | R | Capacity, up and down step | Charge at +10 us, -10 us |
|---|---|---|---|---|---|---|---|---|
| tt | 2.50, 2.55 nA | 2.50, 2.62 nA | 2.49, 2.68 nA | -7.2% | 2.47, 2.61 nA | 70.1 Mohm | 3.9, 4.6 nA | +16.1, -35.1 fC |
| ss_cold | 2.50, 2.54 nA | 2.50, 2.62 nA | 2.49, 2.65 nA | -6.3% | 2.48, 2.59 nA | 68.1 Mohm | 4.1, 4.6 nA | +16.7, -35.0 fC |
| ff_hot | 2.50, 2.55 nA | 2.49, 2.62 nA | 2.48, 2.68 nA | -7.3% | 2.49, 2.61 nA | 75.6 Mohm | 3.6, 5.7 nA | +16.3, -35.7 fC |
| ss_hot | 2.51, 2.55 nA | 2.50, 2.62 nA | 2.49, 2.66 nA | -6.3% | 2.51, 2.64 nA | 75.3 Mohm | 3.7, 5.8 nA | +15.9, -35.7 fC |

Up and down stay matched within 10%, and the transconductor carries at least 3.6 nA, more than the pump's
2.6 nA, at every corner. The charge bench runs at the system deck's step control and integration method, and its
charge rises monotonically from -40 to +40 us at all four corners. The detector and pump draw 21 nA at tt, and
the loop filter 26.6 nA once released, against 35 nA before.

## 5. Start-up

At power-up the comparator's timer holds its inputs at its own vcm for 1.5 to 2.3 ms. The detector's clear is
held asserted, so up and dn stay low, until run rises. A counter in the detector (pfd, section Start) clears
while the hold is asserted and afterwards adds, on each rising VCO edge, the charge that a 75 fF window node
takes to reach the threshold of the pfet that gates it. The 0.6 pF count node passes an nfet threshold after
about four edges, so the count follows a capacitor ratio, and run then rises on the next falling VCO edge. The
detector so starts half a period from the next rising edge and reads the first phase error within half a period
(doc/failures/pfd-start-phase.md). While run is low the loop filter ties vctrl to a vdd/2 divider
and rnode to the transconductor's reference vref, so C1 itself holds vdd/2 less vref. The divider is switched
off with the preset.

The counter and the preset gave the following figures.

| Corner | VCO edges before run rises | Preset vctrl | Voltage on C1 | Drift of vctrl in the 2 ms after release | Supply during the preset |
|---|---|---|---|---|---|
| tt | 4 | 0.900 V | -0.008 V | +0.19 mV | 85 nA |
| ss_cold | 5 | 0.851 V | -0.079 V | -0.86 mV | 33 nA |
| ff_hot | 3 | 0.949 V | +0.109 V | +4.07 mV | 581 nA |
| ss_hot | 4 | 0.850 V | -0.016 V | +0.75 mV | 108 nA |

The edge count comes from `pll_charge` (the comparator's hold ends at 20 us, then in-phase clocks), the preset
figures from `loopfilter_r` (a copy of the filter on its own supply ramp, released at 2 ms). The divider's
current flows only until the detector starts.

The trim mirror's gate line now starts at once: its 5 pF compensation capacitor goes to vss, so px stays low
during the supply ramp, and a small pfet from pd to vss, gated by px, pulls pd down until px rises. Locked, px
sits 0.6 V above pd and the pfet is off. Without it, at ss_cold with vctrl preset at vdd/2, the replica's bias
came up after the comparator's hold (doc/failures/trim_mirror-preset-start.md).

## 6. Whole-circuit cold start

The system deck runs 12 ms from a supply ramp with Gear integration (doc/failures/pfd-release-ringing.md). Lock
is the start of the first period after which every replica period stays within 0.5% of the final frequency,
which must lie within 0.1% of the reference.

The cold starts gave the following figures in the clean-clone run of f2426f6 (system bench, extracted core,
every other block from its schematic).

| Corner | Hold ends | First VCO edge | Detector starts | Lock | VCO error, last 2 ms | Gain | Supply | Time points, Newton iterations |
|---|---|---|---|---|---|---|---|---|
| tt | 1.91 ms | 2.02 ms | 2.37 ms | 5.27 ms | -0.008% | 39.77 dB | 3.751 uA | 30964, 334406 |
| ss_cold | 1.61 ms | 1.76 ms | 2.30 ms | 5.65 ms | +0.043% | 40.11 dB | 3.901 uA | 31902, 340581 |
| ff_hot | 2.33 ms | 2.47 ms | 2.77 ms | 7.40 ms | +0.046% | 39.41 dB | 3.827 uA | 29344, 319345 |
| ss_hot | 1.99 ms | 2.30 ms | 2.84 ms | 7.14 ms | -0.067% | 40.01 dB | 4.732 uA | 31687, 362308 |

The detector's start and the preset work at every corner: vctrl stays at vdd/2 until run rises and never runs
to the V-to-I's top. The clean-clone run of e48adde took 28954 time points and 390961 Newton iterations for 16 ms
at tt, so the 12 ms deck costs about the same in all, but about 1.4 times the time points and 1.2 times the
iterations per simulated millisecond, which Gear's method adds. With the trapezoidal rule the loop of this
change took 1713 points and 22827 iterations a millisecond at tt, against 1810 and 24435 before.

## 7. Open points

Lock is within the 8 ms of the lock budget at every corner in the run above, 7.40 ms at worst at ff_hot (the
specification's limit is 15 ms). The lock time moves by a millisecond or more with the replica's phase at the
comparator's release: in the clean-clone run of 3da124a, before the filter's bp control line gained its extra
phase advance, the same deck locked in 6.27, 5.53, 5.77 and 8.14 ms, and at ss_hot the first VCO edge came 0.84 ms
after the hold. An earlier state of this netlist, which released the detector on the rising VCO edge,
locked in 5.15, 5.40, 5.65 and 6.39 ms at tt, ss_cold, ff_hot and ss_hot. That release reads up to a period of
lag whatever the phase (doc/failures/pfd-start-phase.md), which happened to help at ss_hot, where the replica
starts slow, so the falling-edge release was kept.

After the comparator's hold, its stored input level relaxes for several milliseconds, which moves the VCO edge
against the replica's zero crossing by up to 30 us (doc/failures/comparator-hold-release-phase.md). The first
VCO edge follows the hold by 0.09 to 0.84 ms depending on the replica's phase at the release (0.11 to 0.31 ms
in the run above).
