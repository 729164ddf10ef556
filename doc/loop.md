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
taken to C1/40 for part of the margin, and the follower kept at its current.

## 2. Poles between vctrl and the tails

The tail AC bench (`tail_ac`) takes vctrl to each corner's lock point from the tuned bench (code 8), applies an
AC signal on vctrl and reads the replica's tail bias rvbn, whose small-signal part is proportional to the tail
current. The gate line pd behaves as a pole pair inside the follower's loop, and its natural frequency and
damping come from its -90 degree point and its peak. A second AC run drives a current into rvbn alone and gives
the gmc_bias node's own pole. ss_hot cannot reach 8 kHz with the present V-to-I, so that corner sits at 1.1 V,
below the V-to-I's flat top, at 112 nA of tail current.

The bench gave the following poles.

| Corner | vctrl | Tail diode current | First pole, vctrl to rvbn | Gate line pair | gmc_bias node | Phase at 500 Hz, 720 Hz |
|---|---|---|---|---|---|---|
| tt | 1.052 V | 106.7 nA | 6.27 kHz | 5.90 kHz, damping 0.36 | 6.34 kHz | -7.5, -10.9 deg |
| ss_cold | 1.065 V | 113.0 nA | 6.25 kHz | 5.80 kHz, damping 0.38 | 7.09 kHz | -7.4, -10.8 deg |
| ff_hot | 1.109 V | 105.4 nA | 6.59 kHz | 6.28 kHz, damping 0.33 | 5.67 kHz | -7.4, -10.7 deg |
| ss_hot | 1.100 V | 112.2 nA | 6.11 kHz | 6.24 kHz, damping 0.37 | 5.98 kHz | -7.5, -10.9 deg |

The gmc_bias node's pole lies near 6 kHz, not near 16 kHz as the lock budget of the buntune architecture
(section 4) assumed. The loop equations below take
the pole pair and the gmc_bias pole as measured. At 720 Hz they give 0.4 to 1.0 degrees more lag than the
bench's own phase, so the margins are slightly pessimistic.

## 3. Phase margin

The open-loop gain from the detector's phase error to the VCO's phase is

    G(s) = Ich · K_osc · Z(s) / s · T(s) · exp(-s · Tref / 2)
    Z(s) = (1 + s·R·C1) / (s · (C1 + C2) · (1 + s·R·C1·C2 / (C1 + C2)))
    T(s) = 1 / (1 + s/ωv) · ωn² / (s² + 2·ζ·ωn·s + ωn²)

with K_osc in Hz/V, Tref = 125 us (the detector samples once a reference period, taken as half a period of
delay), ωv the gmc_bias pole and ωn, ζ the gate line's pair. `buntune/loop.py` evaluates it
(`tests/test_loop.py` checks it on loops of known margin). The K_osc assumed is 21 kHz/V at every corner, the top
of the 9 to 21 kHz/V window that the new V-to-I must meet. Ich is the mean of the static up and down currents at
vctrl = 0.9 V (`pll_charge`), R the small-signal value (`loopfilter_r`), and C1 and C2 follow the corner's MIM
capacitance (nominal, +11.5% high, -11% low).

The margins at the largest K_osc are these.

| Corner | Ich | R | C1, C2 | Zero, C2 pole | Crossover | Phase margin | Gain margin |
|---|---|---|---|---|---|---|---|
| tt | 2.56 nA | 70.1 Mohm | 20.0, 0.52 pF | 114 Hz, 4.46 kHz | 591 Hz | 48.8 deg | 9.5 dB |
| ss_cold | 2.56 nA | 68.1 Mohm | 22.3, 0.58 pF | 105 Hz, 4.12 kHz | 574 Hz | 49.9 deg | 9.8 dB |
| ff_hot | 2.55 nA | 75.6 Mohm | 17.8, 0.46 pF | 118 Hz, 4.65 kHz | 635 Hz | 47.1 deg | 9.0 dB |
| ss_hot | 2.56 nA | 75.3 Mohm | 22.3, 0.58 pF | 95 Hz, 3.72 kHz | 628 Hz | 47.4 deg | 8.8 dB |

At lower K_osc the crossover falls and the margin grows, as the following table shows.

| K_osc | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| 15 kHz/V | 430 Hz, 53.1 deg | 417 Hz, 54.2 deg | 462 Hz, 52.1 deg | 455 Hz, 53.5 deg |
| 9 kHz/V | 271 Hz, 53.4 deg | 262 Hz, 54.6 deg | 291 Hz, 53.0 deg | 283 Hz, 56.1 deg |

The former values (Ich = 5 nA, R = 50 Mohm, C2 = 1 pF) give 34.7 degrees at tt with the same poles.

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

The cold starts of the final netlist gave the following figures.

| Corner | Hold ends | First VCO edge | Detector starts | Lock | VCO error, last 2 ms | Gain | Supply | Time points, Newton iterations |
|---|---|---|---|---|---|---|---|---|
| tt | 1.92 ms | 2.91 ms | 3.54 ms | 7.65 ms | -0.077% | 39.15 dB | 3.940 uA | 31176, 342951 |
| ss_cold | 1.62 ms | 1.70 ms | 2.49 ms | still settling at 12 ms | -0.89% | 39.80 dB | 4.069 uA | 34418, 406686 |
| ff_hot | 2.35 ms | 2.46 ms | 2.85 ms | 6.90 ms | -0.039% | 38.65 dB | 4.005 uA | 31324, 347719 |
| ss_hot | 2.01 ms | 2.16 ms | 2.81 ms | not locked, vctrl 1.32 V | -8.8% | 38.22 dB | 4.434 uA | 28110, 294295 |

The detector's start and the preset work at every corner: vctrl stays at vdd/2 until run rises and no longer runs
to the V-to-I's top. The post script stops at its lock check at ss_cold, so that row's start times, error, gain
and supply were read from the run's data with the post script's own measures. ss_hot cannot lock until the new
V-to-I is in, because the present one stops near 7.35 kHz there, and it is expected to fail until then.

The clean-clone run of e48adde took 28954 time points and 390961 Newton iterations for 16 ms at tt, so the 12 ms
deck costs about the same in all, but about 1.4 times the time points and 1.2 times the iterations per simulated
millisecond, which Gear's method adds. With the trapezoidal rule the loop of this change took 1713 points and
22827 iterations a millisecond at tt, against 1810 and 24435 before.

## 7. Open points

Lock within 8 ms is met at tt and ff_hot, not at ss_cold. Two causes remain, and neither is the loop's
stability.

- The present V-to-I locks at 1.05 to 1.11 V, while the preset puts vctrl at vdd/2 (0.85 to 0.95 V), where the
  replica runs 22 to 27% slow. At ss_cold this V-to-I's K_osc is about 10 kHz/V, which gives a natural frequency
  of 170 Hz and a damping of 0.8, so acquiring and settling from that error takes about 5 ms after the detector
  starts, with 4% of overshoot. The new V-to-I puts the nominal lock point near the preset and K_osc near
  15 kHz/V, and the lock times must be rerun with it.
- After the comparator's hold, its stored input level relaxes for several milliseconds, which moves the VCO
  edge against the replica's zero crossing by up to 30 us. The loop holds the clock on the reference meanwhile,
  so the replica, on which lock is read, runs up to 1.5% off (doc/failures/comparator-hold-release-phase.md).
  The first VCO edge follows the hold by 0.1 to 1 ms depending on the replica's phase at the release.

The margins assume K_osc of 21 kHz/V and the present gmc_bias. Both must be rechecked when the new V-to-I and
the resized gm4 and gmc_bias land: `tail_ac` at each corner with its vctrl values moved to the new lock points,
then the table of section 3 with the K_osc that the tuning-range bench measures. A faster gmc_bias node (its
57 pF on rvbn) and a gain-boosted gate-line driver together would let the crossover rise again.

The supply current at tt is 3.94 uA against the 3.8 uA aimed at. The loop filter saves 9 nA and the gate-line
follower keeps its 124 nA, so the rest must come from the filter periphery.
