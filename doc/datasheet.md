# buntune datasheet

## 1. Description

buntune is the 8 kHz gm-C bandpass amplifier of the chopper channel of a pacemaker accelerometer. It is a
transistor-level hard macro on SKY130 with 1.8 V devices. A fully differential biquad of four linearized
weak-inversion OTAs amplifies the chopped signal by 40 dB with a Q of 5 into a 2 pF demodulator load.

The centre frequency is held on the 8 kHz chopper reference by an indirect PLL. A replica of the filter's gm2/gm3
resonator runs as an oscillator, a charge-pump PLL locks it to the reference, and the bias current that does so
is mirrored into the filter. The centre frequency therefore follows from the match between filter and replica,
not from absolute gm or C. A 4-bit trim sets the filter-to-replica current ratio in 1.25% steps and corrects the
error that the replica cannot see. The code is found once by an on-chip successive-approximation search in test
mode at 27 C and 1.8 V and is then fused.

## 2. Block diagram

The macro contains the tuning loop (upper path), the filter (lower path) and the search logic.

    ref ─► PFD ─up/dn─► pump + lead-lag ─vctrl─► V-to-I ─itot─► trim mirror ─ibr─► replica VCO (gm2/gm3, NGL)
            ▲                                                       │    ▲                      │
            └──────────────── vco clock ◄── comparator ◄────────────┼────┼──────────────────────┘
                                                                   ibf  trim[3:0]
                                                                    ▼
    inp/inn ─50 kΩ─► gm1 ─► biquad (gm2/gm3 resonator, gm4) ─────► outp/outn (2 pF each)
                                       └─► test comparator ─lead─► search logic

The core holds the four ota_gm2 instances of both resonators and all their MIM capacitors. It is drawn in
Magic and is simulated from its extraction in every testbench. The nonlinear conductance (NGL) of the replica
is a gm4 copy and a cross-coupled pair, and it holds the oscillation at about 60 mV peak. The V-to-I is a
degenerated nfet pair with a fixed current, and its output itot spans 0.38 to 1.78 of the nominal current for
vctrl from 0 to 1.5 V.

## 3. Pins

The macro has the following pins. Every bias and reference voltage is generated inside the macro from iref
and vdd.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | chopped signal |
| outp, outn | output | bandpass output |
| ref | input | 8 kHz chopper reference |
| iref | input | 20 nA reference current, sunk by the macro |
| trim[3:0] | input | fused trim code, used in normal mode |
| test_en | input | test mode, asserted high, holds the search logic in reset while low |
| code[3:0] | output | code found by the search, valid while test_en and done are high, low while test_en is low |
| done | output | search finished, low while test_en is low |

## 4. Operating conditions

The macro is specified for the conditions below. The testbenches apply the input and load as given in the
last column.

| Parameter | Condition | As applied in the testbenches |
|---|---|---|
| Supply vdd | 1.7 to 1.9 V | 1.7, 1.8 or 1.9 V by corner, from a supply ramp where the bench starts the circuit |
| Temperature | 0 to 70 C | 0, 27 or 70 C by corner |
| Reference ref | 8 kHz, 1 us edges | held low while the trimmed bench's search runs |
| Reference current iref | 20 nA | sunk by the macro |
| Input inp, inn | chopped signal through a 50 kΩ source | 50 kΩ in each leg, common mode vdd/2, 1 mVpp chopped tone |
| Load outp, outn | 2 pF demodulator load | 2 pF from each pin to vss |
| Trim search | 27 C and 1.8 V | 1 mVpp 8 kHz tone in phase with the reference |

The sign-off corners are the following.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | 0 C | high |
| ff_hot | ff | 1.9 V | 70 C | low |
| ss_hot | ss | 1.7 V | 70 C | high |

## 5. Electrical characteristics

Every figure in this section names its run and its source. "Extracted core" means that the testbench simulated
the core from its extraction and every other block from its schematic. "Schematic" means that every block,
the core included, was simulated from its schematic.

### 5.1 Corners

The table below gives the figures of one run of the CI script on a clean clone of commit f2426f6 with an empty
HOME (the clean-clone run of f2426f6), source extracted core. A limit marked "own" is a row of the project's own,
and every other limit is the specification's.

| Parameter | Limit | tt | ss_cold | ff_hot | ss_hot | Bench |
|---|---|---|---|---|---|---|
| Gain at resonance, tuned, code 8 | 38.5 to 41.5 dB | 39.97 dB | 40.34 dB | 39.63 dB | 40.33 dB | tuned |
| Q, tuned, code 8 | 4.5 to 5.5 (own) | 5.09 | 5.14 | 5.07 | 5.20 | tuned |
| f0 error before trim, code 8 | within 4% | +1.23% | +1.96% | +0.54% | +1.77% | tuned |
| f0 error after trim, code found at 27 C and 1.8 V | within 1.5% | +0.16% | -0.12% | -0.58% | -0.30% | trimmed |
| Code fused | | 7 | 6 | 7 | 6 | trimmed |
| Whole circuit, gain on the 8 kHz fundamental | 38.5 to 41.5 dB | 39.77 dB | 40.11 dB | 39.41 dB | 40.01 dB | system |
| Lock from cold start, to within 0.5% of final f0 | at most 15 ms | 5.27 ms | 5.65 ms | 7.40 ms | 7.14 ms | system |
| VCO against the reference, mean of the last 2 ms | within 0.1% (own) | -0.008% | +0.043% | +0.046% | -0.067% | system |
| Supply current, locked, normal mode | at most 4 uA at tt | 3.75 uA | 3.90 uA | 3.83 uA | 4.73 uA | system |
| Input-referred noise at 8 kHz, .noise estimate | at most 150 nV/rtHz at tt (stretch 100) | 105.0 nV/rtHz | not run | not run | not run | noise |
| CMFB phase margin, worst of four loops, double injection at the lock | at least 45 deg | 49.13 deg | 54.09 deg | 47.34 deg | 51.63 deg | cmfb |
| Filter bp common-mode loop | at least 45 deg at ff_hot (own) | 64.15 deg | 70.41 deg | 61.49 deg | 68.21 deg | cmfb |
| Replica amplitude, tuned | | 61.4 mV | 66.9 mV | 54.0 mV | 80.7 mV | tuned |
| vctrl for 8 kHz, code 8 | 0.3 to 1.4 V (own) | 0.843 V | 0.834 V | 0.871 V | 0.922 V | tuned |
| vctrl at the fused code | 0.3 to 1.4 V (own) | 0.843 V | 0.834 V | 0.871 V | 0.922 V | trimmed |
| Replica frequency at vctrl = 1.4 V | at least 8.8 kHz (own) | 12206 Hz | 11151 Hz | 12555 Hz | 9971 Hz | tuning |
| Replica frequency at vctrl = 0.3 V | at most 7.2 kHz (own) | 3448 Hz | 3240 Hz | 3880 Hz | 3083 Hz | tuning |
| Largest K_osc on the segments around the lock | | 15.8 kHz/V | 14.3 kHz/V | 14.4 kHz/V | 10.0 kHz/V | tuning |

The supply current is specified at tt only, so the figures of the other corners gate nothing. Note that
ss_hot draws 4.73 uA. The noise figure comes from .noise with the tuned filter, and the clocked blocks add no
noise in it, so it is an estimate.

The filter's AC response at code 8 with the control current taken from the replica's resonance is shown below
(clean-clone run of f2426f6, tuned bench, extracted core).

![Filter response at code 8, four corners](figures/filter_response.png)

The cold start at tt, from the supply ramp with the 1 mVpp chopped tone applied, is shown below (clean-clone
run of f2426f6, system bench, extracted core). The detector starts after the comparator's power-up hold and
about four VCO edges, and vctrl is preset to vdd/2 until then.

![Cold start at tt](figures/cold_start.png)

The replica's frequency over the charge pump's output range at code 8 is shown below (clean-clone run of
f2426f6, tuning bench, extracted core). Above 1.125 V the V-to-I's pair is fully steered and itot saturates.

![Replica frequency against vctrl](figures/tuning_range.png)

### 5.2 Search logic

The logic rows below come from the same clean-clone run of f2426f6. Their source is the RTL of sar_trim in
Icarus Verilog and the block routed for sky130hd by the stock OpenROAD flow, with the slow and fast corners
timed at a 5% derate.

| Parameter | Limit | Figure |
|---|---|---|
| Self-checking bench against the search model, failures | at most 0 | 0 |
| Unknown outputs after reset | at most 0 | 0 |
| Worst setup slack, slow and fast | at least 0 | 4.396 ns |
| Worst hold slack, slow and fast | at least 0 | 0.116 ns |
| Detailed-route violations | at most 0 | 0 |

### 5.3 Mismatch

The trimmed bench runs five mismatch samples of the tt process at 1.8 V, at 0 C and at 70 C, each searching its
code at 27 C and 1.8 V. The table gives the f0 error after trim, the code fused and vctrl (clean-clone run of
f2426f6, extracted core). The limit is the specification's 1.5% for the error and the project's own 0.3 to
1.4 V for vctrl.

| Sample | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| 0 C | +0.28%, code 7 | -0.76%, code 8 | -0.59%, code 7 | +0.13%, code 6 | -0.16%, code 7 |
| 70 C | +0.27%, code 7 | -0.27%, code 8 | -0.39%, code 7 | -0.08%, code 6 | -0.04%, code 7 |
| vctrl at 0 C and 70 C | 0.819, 0.883 V | 0.827, 0.891 V | 0.839, 0.906 V | 0.801, 0.858 V | 0.811, 0.873 V |

Every sample fused the code whose AC f0 is nearest 8 kHz. At the ff_hot corner the search fused one code below
it, which the test comparator's residual offset accounts for (section 8).

The untrimmed filter-to-replica f0 ratio has a spread of 0.726% (1 sigma) over 100 seeds, against the
mismatch budget of 0.7%. It was taken by `python3 benches/mismatch/run.py --samples 100` (schematic, tt,
itot = 85 nA), and it splits as follows.

| Contributor | Share of the f0 ratio, 1 sigma |
|---|---|
| common-mode loop offsets | 0.60% |
| gmc_bias chain and ota_gm2 tails | 0.22% |
| Gm per current of the four ota_gm2, MIM capacitors | 0.30% |
| trim mirror outputs | 0.099% |
| Total over the seeds | 0.726% |

The mean ratio over the seeds is +0.91% and the nominal ratio is +0.91%. Seeds 1 to 30 alone give 0.564%.

### 5.4 Tuning loop

The loop's phase margin follows from the loop equation with the pump current, resistor and capacitors of each
corner, the poles between vctrl and the replica's tails, and half a reference period of sampling delay. The
poles and the pump come from `signoff sim benches/blocks/crossings.toml` of the tail_ac, pll_charge and
loopfilter_r benches at the lock points of `signoff sim signoff/buntune.toml tuned` (extracted core). K_osc is
taken as measured by the tuning bench and as 21 kHz/V, the top of the window that the loop is sized for.

| Corner | K_osc measured | Crossover, phase and gain margin | At 21 kHz/V |
|---|---|---|---|
| tt | 15.91 kHz/V | 455 Hz, 52.4 deg, 11.8 dB | 592 Hz, 48.5 deg, 9.4 dB |
| ss_cold | 14.43 kHz/V | 402 Hz, 54.3 deg, 12.9 dB | 574 Hz, 49.6 deg, 9.6 dB |
| ff_hot | 14.73 kHz/V | 454 Hz, 52.1 deg, 12.0 dB | 634 Hz, 46.9 deg, 8.9 dB |
| ss_hot | 10.11 kHz/V | 315 Hz, 56.6 deg, 15.5 dB | 627 Hz, 48.3 deg, 9.1 dB |

The loop is built from the following values (design values, "Tuning loop", section 1).

| Part | Value |
|---|---|
| Pump current Ich | 2.5 nA up and down |
| Series resistor R | 71 MΩ, a pfet-pair transconductor with a 7 nA tail |
| C1 | 20.0 pF, eleven MIM units |
| C2 | 0.52 pF (C1/38) |
| Detector start | after about four VCO edges that follow the comparator's power-up hold, on a falling VCO edge |
| Preset | vctrl at vdd/2 until the detector starts |

### 5.5 Supply current by block

The supply current divides as follows at the DC operating point with vctrl at 0.834 V, near the tt lock (`make crossings`,
current_split bench at tt, extracted core). The transient total of the system bench is 3.75 uA at its own lock
(0.843 V), and the replica's oscillation, the clocks and the 9 mV higher vctrl make the difference. The bench reads an unchecked operating point, so its
split stands at tt only (section 8).

| Block | Current |
|---|---|
| core (four ota_gm2) | 1170 nA |
| filter periphery (gm1, gm4, two CMFB, gmc_bias) | 1545 nA |
| replica periphery (gm4 copy, ngl_pair, two CMFB, gmc_bias) | 321 nA |
| trim mirror (outputs, gate line and its follower) | 357 nA |
| V-to-I | 159 nA |
| both comparators | 47 nA |
| PFD, pump and loop filter | 44 nA |
| Total | 3642 nA |

## 6. Test mode and trim

In normal mode (test_en low) the trim mirror takes trim[3:0], and the filter's current is (72 + code)/80 of the
replica's, so code 8 gives a ratio of 1. While test_en is high the mirror takes code[3:0] from the search logic
and removes half a unit, so the search decides half a step low and the fused code is the nearest one. The
trim mirror bench gave the following ratios (benches/blocks/trim_mirror.sp, schematic, tt, itot = 80 nA,
outputs at 0.5 V).

| Code | ibf/ibr | Ideal |
|---|---|---|
| 0 | 0.90004 | 0.90000 |
| 1 | 0.91255 | 0.91250 |
| 8 | 1.00012 | 1.00000 |
| 15 | 1.08773 | 1.08750 |
| 8, test mode | 0.99384 | 0.99375 |

The search logic sar_trim is clocked by the buffered reference and is held in reset while test_en is low. At
each rising reference edge the test comparator decides the sign of the filter's output. The output lead is high
when the output leads the reference, which means f0 is high, and the bit under test is then cleared.

The tester takes these steps.

1. Power up with the reference running and trim[3:0] at any code. Wait at least 135 ms, five of the longest
   coupling time constant of the comparators' input networks (27 ms over the corners), for the loop to lock and
   the coupling capacitors to settle.
2. Drive the 1 mVpp 8 kHz tone in phase with the reference into inp/inn and raise test_en.
3. Wait for done, at most 14.375 ms after test_en. Read code[3:0] while test_en is still high, then lower
   test_en and fuse the code into trim[3:0].

The logic's timing, counted in rising reference edges after test_en rises, is the following.

| Edge | Event |
|---|---|
| 1, 2 | test_en passes the two-flip-flop reset synchronizer |
| 3 | step 0 starts with code 8 and az high |
| step start + 10 | az falls, after the test path is auto-zeroed in periods 1 to 10 of the step |
| step start + 11 to + 26 | 16 comparator decisions, which reach the logic through two flip-flops at + 13 to + 28 |
| step start + 28 | the bit under test is cleared if more than 8 of the 16 decisions lead (a tie keeps it), and the next step starts with the next bit set and az high |
| 115 | after four steps, code holds the result, done rises and az stays low |

The first 12 periods of each step let the filter settle, about seven envelope time constants at Q = 5. The
search ends 114 to 115 periods (14.25 to 14.375 ms) after test_en.

The whole circuit has run the search as the tester runs it, from a supply ramp with the logic inside ngspice
(`make testmode`, started on 369ecd3, schematic at tt, test_en at 122.5 ms). The table gives its result. That
netlist predates the extra phase advance on the filter's bp control line, and the run was not repeated after it.

| Figure | Value |
|---|---|
| Lock from the supply ramp | 5.393 ms |
| vctrl before test_en | 0.7990 V |
| Steps | code 8, 4, 6, 7, with 16, 0, 0 and 0 of 16 decisions leading |
| done after test_en | 14.31 ms, on the 115th rising reference edge |
| Code found | 7, the code whose normal-mode AC f0 is nearest 8 kHz |
| f0 after trim | 7997.85 Hz (-0.027%) |

The trimmed bench at tt fuses the same code 7 on the extracted core (+0.16%, clean-clone run of f2426f6),
where the lock point is 0.843 V against the schematic's 0.799 V in the test-mode run.

## 7. Drawn core

The core contains the filter resonator and its replica, that is the four ota_gm2 instances and every MIM
capacitor of both resonators. It is drawn by a Magic Tcl script from the PDK's device generators. Each device is
drawn as one finger of its full width, because the models are binned by width. Filter and replica units are
placed side by side in ABBA order with a dummy at each end of a group, and the MIM array holds both resonators
in its inner 7 x 7 units, with filter and replica pairs alternating and a ring of dummy units around them. The
core is extracted with its wiring capacitance, and every testbench of the macro simulates that extraction.

The drawn core passes DRC in Magic and in the PDK's KLayout deck and matches its schematic in LVS, and its own
configuration ended SIGNOFF PASS in the clean-clone run of f2426f6, with its planted layout fault caught by LVS.
Its one row holds the filter resonator's f0 against the replica resonator's, both from AC at equal bias with the
replica at 8 kHz, with four schematic cmfb cells and one gmc_bias around the extracted core. The table gives
that row (clean-clone run of f2426f6, resonators bench, extracted core).

| Parameter | Limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| Filter f0 against the replica's, core alone | within 4% | -0.40% | +0.30% | -1.18% | +0.30% |

The extraction adds 0.85 to 1.15 pF to each MIM net of 10 to 12 pF, about half of it a plate-to-plate term that
the extractor counts on top of the MIM device. Both resonators carry the same overcount, so their ratio hardly
moves, but the extracted core needs about 11% more bias current for 8 kHz than its schematic (94.0 nA against
84.5 nA at tt in the resonators bench, "core layout: extracted MIM nets carry 7 to 10% more capacitance").

![Drawn core](figures/core_layout.png)

The picture is plotted with KLayout from the GDS that the Magic script draws.

## 8. Known limitations

The macro meets every binding row that its testbenches measure. The items below are recorded as known misses
that gate nothing. Each figure names its run and source.

| Item | Figure | Target |
|---|---|---|
| Model's trimmed f0 error against the stretch (model_stretch) | 1.007%, 1.119%, 1.048% and 0.979% at tt, ss_cold, ff_hot and ss_hot, worst over 1000 dies (model bench, source model) | 1%, the specification's stretch, which gates nothing |
| Test comparator offset after autozero (comparator_autozero_offset) | 0.82 mV sigma in all, of which 0.80 mV sigma is the DC difference of the coupled gates, and 0.039 mV sigma for the test path alone (comparator_test block bench, 20 mismatch samples, tt, schematic) | 0.05 mV sigma |
| Comparator hold release (comparator_hold_release) | first VCO edge 0.09 to 0.84 ms after the hold, and the clock edge moves by up to 30 us against the replica while the stored level relaxes (system bench, extracted core) | not mended in the comparator |
| Simulation cost of the detector (pfd_simulation_cost) | Gear integration costs the 12 ms system deck about 1.4 times the time points and 1.2 times the Newton iterations per ms of the trapezoidal 16 ms deck, and the comparison against a deck with vctrl forced was not rerun | 1.5 times the deck with vctrl forced and no PFD, pump or loop filter |
| Replica amplitude at the bottom of the tuning range (tuning_bottom_amplitude) | 41.4 mV (tt), 46.5 mV (ss_cold), 43.8 mV (ff_hot) and 59.5 mV (ss_hot) at vctrl = 0.3 V (tuning bench, extracted core); at ff_hot it was still falling after 2.3 ms there in the run of the failure note | 30 mV amplitude check |
| Untrimmed f0 drift (trim_drift) | +1.96%, +1.23%, +0.54% and +1.77% at ss_cold, tt, ff_hot and ss_hot, a drift of up to 0.7% from 27 C (tuned bench, extracted core) | 0.15% systematic line of the f0 budget |
| Mismatch budget (mismatch_budget_margin) | 0.726% sigma of the untrimmed f0 ratio over 100 seeds, 0.60% of it from the common-mode loops (`python3 benches/mismatch/run.py --samples 100`, schematic, tt) | 0.7% budget |
| Noise stretch row (noise_stretch) | 105.0 nV/rtHz at tt from .noise (noise bench, extracted core) | 100 nV/rtHz, the specification's stretch, which gates nothing |
| Replica amplitude (replica_amplitude) | 54.0 mV (ff_hot), 61.4 mV (tt), 66.9 mV (ss_cold) and 80.7 mV (ss_hot) peak (tuned bench, extracted core) | 60 mV designed |
| Comparator ramp bench at the crossed corners (crossings_comparator_ramp) | no clock edge at ss_hot and ff_hot_lowv, because the hold's release stores about 59 mV of the 60 mV-peak test sine on the coupling capacitors, which decays with the 25 ms coupling time constant (`make crossings`, schematic) | clock edges at every crossed corner |
| Current split at the crossed corners (crossings_current_split) | the bench reads an unchecked DC operating point, which is a working state at tt (3.64 uA) but not at ss_cold (76 uA) or ss_cold_lowc (0.52 uA) (`make crossings`) | figures at every corner |
| CI time (ci_time) | 68 minutes (4091 s) on 8 cores in the clean-clone run of f2426f6, most of it in the 14 trimmed runs, with the model bench and its planted fault adding eight runs | 30 minutes |

The whole circuit at ss_hot receives its VCO clock 0.31 ms after the comparator's hold ends in this run, and 0.84 ms in the clean-clone run of 3da124a. The test-mode
search from a supply ramp was run at tt on the schematic only, not at another corner, on the extracted core or
over mismatch, and the trimmed bench starts its search from an operating point. The bp DC offset of a mismatch
sample was not run. The tuning bench was run on the nominal die at the four corners only.

## 9. Model

The model predicts the tuned f0 and its spread before and after the trim from block parameters, each measured by
a small deck through the sign-off run's own netlist at the corner and at 27 C and 1.8 V (`doc/model.md`). It
searches each of 1000 dies with the parameters at 27 C and 1.8 V and takes the die's f0 with the corner's, and it
never simulates the tuned system for its answer. The table gives the model bench of the clean-clone run of
f2426f6 (source: model, with parameters from the extracted core and schematic leaves). The limits are the
specification's except the phase margin, a design target.

| Figure | Limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| f0 error before trim, code 8, mean and sigma over the dies | | +1.11%, 0.69% | +1.77%, 0.75% | +0.43%, 0.62% | +1.81%, 0.58% |
| f0 error before trim, code 8, worst die | within 4% | +3.22% | +3.88% | +2.17% | +3.45% |
| f0 error after trim, lowest and highest die | | -0.97%, +1.01% | -1.02%, +1.12% | -0.93%, +1.05% | -0.98%, +0.92% |
| f0 error after trim, worst die | at most 1.5% (stretch 1%) | 1.007% | 1.119% | 1.048% | 0.979% |
| Loop phase margin, nominal die | at least 45 deg | 53.0 deg | 54.1 deg | 53.2 deg | 56.8 deg |
| Dies with vctrl inside the pump range, 0.3 to 1.4 V | all dies | 100% | 100% | 100% | 100% |
| Tuned f0, model against transistors | at most 0.5% at tt | 0.105% | | | |

The spread of the model's f0 error before and after trim is shown below (model bench, clean-clone run of
f2426f6, source model).

![Model f0 error before and after trim](figures/model_spread.png)
