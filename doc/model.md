# buntune model

## 1. Design

The model predicts the filter's tuned f0 and its spread over mismatch, before and after the trim search, from
parameters that small block decks measure through the sign-off run's own netlist. It never simulates the tuned
system for its answer. `buntune/model.py` holds the equations and `benches/model/run.py` the bench that measures
the parameters and prints the figures. Each run takes the parameters at its corner and at 27 C and 1.8 V on the
corner's process, searches every model die with the second set, as the tester does, and takes the die's f0 with
the first.

Each resonator is described per side by its two nodes. With C1 and g1 on bp, C2 and g2 on lp, gm2 driving lp from
bp and gm3 driving bp from lp (both complex, so their excess phase is kept), the bp admittance with lp folded in is

    Y(f) = g1 + j2πf·C1 - gm3·gm2 / (g2 + j2πf·C2)

The filter's f0 is where Im Y(f) = 0, which is where the phase of the bp voltage against an injected current
crosses zero. The replica oscillates where det Y = 0 for a real g1, which fixes its frequency and the net bp
conductance g1,osc that its nonlinear conductance must settle at. Its amplitude A is the bp peak at which

    g1 + G_nl(A) - G_nl(0) = g1,osc(A)

with G_nl the describing-function conductance of the gm4 copy and the cross-coupled pair, and gm2 and gm3 scaled
by their own describing-function compression at A and at the lp peak. Every Gm follows its current as I^α, and α
is measured. With the replica locked at the reference, the filter's f0 at code c is

    f0 = fref · ρ · e^x · (r(c) / r(8))^αf · (I_lock / I0)^(αf - αr)
    I_lock = I0 · (fref / (f_r · e^y))^(1 / αr)

where ρ is the nominal filter-to-replica ratio at the decks' itot I0, f_r the replica's nominal oscillation, x and
y a die's shifts of ln(f_filter / f_replica) and ln f_replica, and r(c) the trim ratio. The trim ratio is the sum
of six groups in replica units: the 71 fixed units with the first half of the split unit, the second half (in
normal mode only) and the four binary groups.

The search runs four steps from the top bit. At each of the 16 counted reference edges the comparator reads

    v = A_t · sin(φ(c) - 2π·fref·τ) + V_os + n

where A_t is the tone's peak at bp, φ(c) the output's phase against the tone for the trial code in test mode, τ
the comparator's delay and V_os its input offset. The noise n is the filter's output noise in test mode from
.noise, correlated from one edge to the next by exp(-σ·Tref), σ being the envelope's decay rate. A bit is cleared
when more than 8 of the 16 decisions lead.

The loop is the equation of doc/loop.md section 3, with the pump's mean current, R, C1 and C2 fitted from the loop
filter's impedance, one real pole and one pole pair fitted to the transfer from vctrl to the replica's tail, and
K_osc from the V-to-I's itot against vctrl with f following itot^αr. The lock transient is a cycle-by-cycle model of
the detector, the pump and the same filter and poles, from vctrl preset at vdd/2 (`buntune/loop.py`).

## 2. Block parameters

The bench measures the following parameters. Every deck includes the run's header and netlist, so the core is its
extraction and every other block its schematic, and every operating point is checked against the filter's and
the replica's common modes and the trim ratio of the code before its figures are used.

| Parameter | Deck | Conditions |
|---|---|---|
| C1, g1, C2, g2, gm2, gm3 of both resonators | trim mirror from an ideal itot, core, biquad, replica, both comparators, loads; four AC runs, one test current into one node pair each, at 6.5 and 9.5 kHz | corner and 27 C, 1.8 V |
| f0 of the filter and the replica, where each bp admittance turns real | same deck, two AC sweeps of 6 to 11 kHz | at 100 and 110 nA (α) and at I0 |
| gm2's DC curve and the replica's nonlinear conductance | one ota_gm2 with its outputs held, gm4 copy and cross-coupled pair on the same swept nodes, own gmc_bias | corner and 27 C, 1.8 V |
| Test-mode filter, tone gain at bp, output noise | the resonator deck with test_en high, code 8 | 27 C, 1.8 V |
| Comparator delay | `benches/blocks/comparator_test.sp` as it stands | 27 C, 1.8 V |
| Trim groups | trim mirror alone, all 16 codes in both modes, six groups fitted | corner and 27 C, 1.8 V |
| itot against vctrl | bias cell, V-to-I and trim mirror, DC sweep | corner |
| Pump currents, R, C1, C2, tail poles | bias cell, pump and loop filter at the lock point; the plant with vctrl driven for the tail transfer | corner |
| Spread of x, y, the trim groups and the comparator offset | the resonator and trim decks on seeds 1 to 20 of the kit's mismatch | corner and 27 C, 1.8 V, one session a seed |

The 1000 model dies are drawn from a Gaussian with the covariance of the 20 seeds' deviations from the nominal
die, with a fixed seed. The comparator's offset is the DC difference of its coupled gates, which holds almost all
of it (doc/failures/comparator-coupling-offset.md).

## 3. Results

The figures below come from the model bench in the clean-clone run of f2426f6 (source: model, with block
parameters from the extracted core and schematic leaves). The transistor figure is the tuned bench's method run
inside the model bench at tt.

| Figure | Limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| itot of the block decks, I0 | | 109.01 nA | 120.07 nA | 101.62 nA | 130.95 nA |
| Filter over replica at I0, 27 C and 1.8 V | | 1.01121 | 1.01818 | 1.00331 | 1.01794 |
| Filter over replica at I0, corner | | 1.01121 | 1.01768 | 1.00441 | 1.01817 |
| Replica amplitude, corner | | 57.0 mV | 62.9 mV | 46.6 mV | 69.2 mV |
| α, filter and replica | | 0.824, 0.826 | 0.814, 0.814 | 0.826, 0.829 | 0.824, 0.826 |
| Tone at bp in test mode, output noise, sample correlation | | 49.8 mV, 0.499 mV, 0.589 | 51.6 mV, 0.503 mV, 0.595 | 43.4 mV, 0.496 mV, 0.574 | 44.5 mV, 0.509 mV, 0.573 |
| Comparator delay, 27 C and 1.8 V | | 70.1 ns | 84.4 ns | 55.4 ns | 84.4 ns |
| Tuned f0 error, nominal die, code 8 | | +1.12% | +1.77% | +0.43% | +1.81% |
| Tuned f0 error, transistors (tuned method) | | +1.23% | | | |
| Model against transistors on tuned f0 | at most 0.5% at tt | 0.105% | | | |
| f0 error before trim, mean and sigma over 1000 dies | | +1.11%, 0.69% | +1.77%, 0.75% | +0.43%, 0.62% | +1.81%, 0.58% |
| f0 error before trim, worst die | within 4% | +3.22% | +3.88% | +2.17% | +3.45% |
| f0 error after trim, lowest and highest die | | -0.97%, +1.01% | -1.02%, +1.12% | -0.93%, +1.05% | -0.98%, +0.92% |
| f0 error after trim, largest magnitude | at most 1.5% (stretch 1%) | 1.007% | 1.119% | 1.048% | 0.979% |
| Dies fused at the code nearest 8 kHz | | 84.4% | 82.1% | 85.1% | 85.0% |
| vctrl, nominal die and over the dies | 0.3 to 1.4 V | 0.843 V, 0.831 to 0.853 V | 0.833 V, 0.820 to 0.843 V | 0.870 V, 0.858 to 0.879 V | 0.921 V, 0.907 to 0.932 V |
| Dies inside the pump's range | | 100% | 100% | 100% | 100% |
| Pump up and down, R, C1, C2 | | 2.50, 2.60 nA, 69.6 Mohm, 20.0, 0.502 pF | 2.50, 2.60 nA, 67.7 Mohm, 22.5, 0.569 pF | 2.49, 2.61 nA, 75.0 Mohm, 17.7, 0.439 pF | 2.50, 2.62 nA, 74.7 Mohm, 22.5, 0.568 pF |
| Tail pole, pair and its damping | | 8.61, 5.00 kHz, 0.408 | 9.24, 4.94 kHz, 0.413 | 7.61, 5.36 kHz, 0.391 | 9.82, 5.82 kHz, 0.444 |
| K_osc at the nominal lock | | 15.70 kHz/V | 15.50 kHz/V | 13.32 kHz/V | 10.52 kHz/V |
| Crossover and phase margin, nominal die | at least 45 deg | 446 Hz, 53.0 deg | 427 Hz, 54.1 deg | 412 Hz, 53.2 deg | 325 Hz, 56.8 deg |
| Phase margin, lowest over the dies' K_osc | at least 45 deg | 52.8 deg | 54.1 deg | 53.1 deg | 56.8 deg |
| Acquisition from the detector's start to 0.5% | | 2.93 ms | 1.56 ms | 3.18 ms | 3.69 ms |

At tt the corner is the search condition, so both rows of the ratio are one run. The model's tuned f0 error lies
0.10%, 0.19% and 0.11% below the tuned bench's at tt, ss_cold and ff_hot and 0.03% above it at ss_hot (+1.23%,
+1.96%, +0.54%, +1.77% in the same run); only tt is a row. The replica amplitude is lower than the tuned bench
reads (61.4, 66.9, 54.0 and 80.7 mV), most at ss_hot, where the model's 69.2 mV leaves out whatever else
compresses on bp. Its describing functions move gm2 and gm3 by less than 0.1% at these amplitudes, so the f0
figures barely depend on it. The acquisition compares with the system runs' 2.90, 3.36, 4.63 and 4.30 ms from
the detector's start to lock, which include the comparator's drift after its hold.

The 20 seeds draw other devices than in the run of 3da124a: the kit draws each instance's mismatch in the
netlist's order, and the filter's extra bp phase advance and its partner in the replica added four MIM instances
(doc/mismatch.md section 7). The untrimmed sigma over the dies is 0.58% to 0.75% here against 0.52% to 0.66%
there; the mismatch bench, with those four caps as ideal capacitors so that each seed draws the same devices,
gives the same ratio spread before and after them.

The model's worst trimmed error stays inside the specification's 1.5% at every corner and misses the 1% stretch
at tt, ss_cold and ff_hot, which gates nothing (signoff/pending, model_stretch). The spread of the model's f0 error
before and after trim is shown below.

![Model f0 error before and after trim](figures/model_spread.png)

The planted fault `tests/faults/trim_bit0_wide.patch` draws the bit-0 unit at four units, so the codes' steps
are uneven and no longer monotonic. In the same run it took the model's worst trimmed error to 1.95%, 1.94%, 1.82% and 2.04% at tt, ss_cold, ff_hot and ss_hot, with
38% to 45% of the dies at the nearest code, and failed `f0_error_trimmed_model`. In the run of 3061bd8 its
ss_cold run stopped at an operating point off its state, so the fault was not counted
(doc/failures/model-ss-cold-operating-point.md).
