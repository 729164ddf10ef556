# buntune

buntune is the 8 kHz gm-C bandpass amplifier of the chopper channel of a pacemaker accelerometer, a
transistor-level hard macro on SKY130 (1.8 V devices, 1.7 to 1.9 V, 0 to 70 C). A fully differential biquad
amplifies the chopped signal by 40 dB with a Q of 5. Its centre frequency is held on the chopper clock by an
indirect PLL that locks a replica of the filter's gm2/gm3 resonator, run as an oscillator, to the 8 kHz
reference, and mirrors the bias current that does so into the filter. The centre frequency therefore follows
from the match between filter and replica, never from absolute gm or C. A 4-bit trim sets the
filter-to-replica current ratio over +-10% in 1.25% steps; in test mode a successive-approximation search finds
the code at 27 C and 1.8 V. The datasheet is `doc/datasheet.md`, and the model that predicts the f0 spread before
and after trim is described in `doc/model.md`.

## 1. Block diagram

The macro consists of the following blocks.

    ref ─► PFD ─up/dn─► pump + lead-lag ─vctrl─► V-to-I ─itot─► trim mirror ─ibr─► replica VCO (gm2/gm3, NGL)
            ▲                                                       │    ▲                      │
            └──────────────── vco clock ◄── comparator ◄────────────┼────┼──────────────────────┘
                                                                   ibf  trim[3:0]
                                                                    ▼
    inp/inn ─50 kΩ─► gm1 ─► biquad (gm2/gm3 resonator, gm4) ─────► outp/outn (2 pF each)
                                       └─► test comparator ─lead─► search logic

Each leaf block is one SPICE subcircuit in `design/`; `core` holds the four ota_gm2 instances and all their
MIM capacitors, `biquad` and `replica` the rest of each resonator, and `buntune` the top level. The core is
drawn by `layout/core.tcl` with the kit's device generators and is simulated from its extraction in every
bench.

![Drawn core](doc/figures/core_layout.png)

## 2. Results

The figures below come from one run of `.ci/run` on a clean clone of commit f2426f6 with an empty HOME, on 8
cores, which exited 0 in 68 minutes (4091 s). signoff/core.toml ended SIGNOFF PASS and signoff/buntune.toml
SIGNOFF PASS with every item passed (25 of 25 spec items, 3 of 3 faults); all four planted faults (the noise fault and the model's trim fault of the macro, the logic fault,
and the core's layout fault) were caught, and the 122 tests passed (run folders
`build/signoff/buntune/spec/BENCH/CORNER`). Every analog bench simulated the core from its extraction and every
other block from its schematic. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, high R and C),
ff_hot (ff, 1.9 V, 70 C, low R and C) and ss_hot (ss, 1.7 V, 70 C, high R and C).

| Row (limit) | tt | ss_cold | ff_hot | ss_hot | Bench |
|---|---|---|---|---|---|
| Whole circuit, gain on the 8 kHz fundamental (40 +- 1.5 dB) | 39.77 dB | 40.11 dB | 39.41 dB | 40.01 dB | system |
| Lock from cold start (at most 15 ms) | 5.27 ms | 5.65 ms | 7.40 ms | 7.14 ms | system |
| VCO against the reference, last 2 ms (within 0.1%) | -0.008% | +0.043% | +0.046% | -0.067% | system |
| Supply current, locked (at most 4 uA) | 3.75 uA | (3.90 uA, tt only) | (3.83 uA, tt only) | (4.73 uA, tt only) | system |
| Tuned f0 error, code 8 (within 4%) | +1.23% | +1.96% | +0.54% | +1.77% | tuned |
| Tuned gain at resonance (40 +- 1.5 dB) | 39.97 dB | 40.34 dB | 39.63 dB | 40.33 dB | tuned |
| Tuned Q (4.5 to 5.5, a row of the project's own) | 5.09 | 5.14 | 5.07 | 5.20 | tuned |
| Replica amplitude, tuned | 61.4 mV | 66.9 mV | 54.0 mV | 80.7 mV | tuned |
| vctrl for 8 kHz, code 8 (pump range 0.3 to 1.4 V) | 0.843 V | 0.834 V | 0.871 V | 0.922 V | tuned |
| Replica at vctrl = 1.4 V (at least 8.8 kHz) | 12206 Hz | 11151 Hz | 12555 Hz | 9971 Hz | tuning |
| Replica at vctrl = 0.3 V (at most 7.2 kHz) | 3448 Hz | 3240 Hz | 3880 Hz | 3083 Hz | tuning |
| Largest K_osc on the segments around the lock | 15.8 kHz/V | 14.3 kHz/V | 14.4 kHz/V | 10.0 kHz/V | tuning |
| Trimmed f0 error (within 1.5%) | +0.16%, code 7 | -0.12%, code 6 | -0.58%, code 7 | -0.30%, code 6 | trimmed |
| vctrl at the fused code (0.3 to 1.4 V) | 0.843 V | 0.834 V | 0.871 V | 0.922 V | trimmed |
| CMFB phase margin, worst of four loops, double injection at the lock (at least 45 deg) | 49.13 deg | 54.09 deg | 47.34 deg | 51.63 deg | cmfb |
| Filter bp common-mode loop (at least 45 deg at ff_hot, a row of the project's own) | 64.15 deg | 70.41 deg | 61.49 deg | 68.21 deg | cmfb |
| Input-referred noise at 8 kHz, .noise estimate (at most 150 nV/rtHz, stretch 100) | 105.0 nV/rtHz | (tt only) | (tt only) | (tt only) | noise |
| Drawn core alone, filter f0 against the replica's (within 4%) | -0.40% | +0.30% | -1.18% | +0.30% | resonators (core.toml) |
| Search logic against its phase model, failures (at most 0) | 0 | | | | logic |
| Search logic, unknown outputs after reset (at most 0) | 0 | | | | logic |
| Logic flow, worst setup slack over slow and fast (at least 0) | 4.396 ns | | | | flow |
| Logic flow, worst hold slack over slow and fast (at least 0) | 0.116 ns | | | | flow |
| Logic flow, detailed-route violations (at most 0) | 0 | | | | flow |
| Model, worst trimmed f0 error over 1000 dies (at most 1.5%, stretch 1%) | 1.007% | 1.119% | 1.048% | 0.979% | model |
| Model against transistors on tuned f0 (at most 0.5%) | 0.105% | | | | model |
| Model, untrimmed f0 error, mean and sigma over the dies | +1.11%, 0.69% | +1.77%, 0.75% | +0.43%, 0.62% | +1.81%, 0.58% | model |
| Model, loop phase margin at the nominal lock | 53.0 deg | 54.1 deg | 53.2 deg | 56.8 deg | model |
| Model, dies with vctrl inside 0.3 to 1.4 V | 100% | 100% | 100% | 100% | model |

The trimmed mismatch row runs five samples of the tt process at 0 C and at 70 C (limit 1.5%), and every sample
gave a figure. Every sample fused the code whose AC f0 is nearest 8 kHz; at ff_hot the search fused one code below
it, which the comparator's residual offset explains (signoff/pending, comparator_autozero_offset).

| Sample | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| 0 C | +0.28%, code 7 | -0.76%, code 8 | -0.59%, code 7 | +0.13%, code 6 | -0.16%, code 7 |
| 70 C | +0.27%, code 7 | -0.27%, code 8 | -0.39%, code 7 | -0.08%, code 6 | -0.04%, code 7 |
| vctrl, 0 C and 70 C | 0.819, 0.883 V | 0.827, 0.891 V | 0.839, 0.906 V | 0.801, 0.858 V | 0.811, 0.873 V |

The drawn core passes DRC (Magic and the kit's KLayout deck) and LVS, and signoff/core.toml ends SIGNOFF PASS,
with its planted layout fault caught by LVS. The spread of the untrimmed filter-to-replica f0 ratio is 0.726%
(1 sigma, 100 seeds, schematic, `python3 benches/mismatch/run.py --samples 100`, `doc/mismatch.md`), against a
budget of 0.7%.

The supply current divides as follows at the DC operating point with vctrl at 0.834 V, near the tt lock
(`benches/blocks/current_split.sp`, schematic of every block but the extracted core). The transient total of
the system bench is 3.75 uA at its own lock (0.843 V), the replica's oscillation, the clocks and the 9 mV higher vctrl making the difference.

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

The tuning range, the loop's poles and phase margin and the cold starts are recorded in `doc/tuning.md` and
`doc/loop.md`. The loop keeps 52 to 57 degrees at the K_osc measured and at least 46.9 degrees at 21 kHz/V.
The model bench's figures, its block parameters and what it leaves out are in `doc/model.md`. The plots below
were made by `doc/plots.py` from the run of f2426f6.

![Filter response at code 8](doc/figures/filter_response.png)

![Cold start at tt](doc/figures/cold_start.png)

![Replica frequency against vctrl](doc/figures/tuning_range.png)

![Model f0 error before and after trim](doc/figures/model_spread.png)

The table below gives each bench's wall time in that run, with up to eight runs sharing the machine, taken from
the run folders' file times.

| Bench | Runs | Wall time each |
|---|---|---|
| system | 4 | 15 to 17 min |
| trimmed | 14 | 7 to 16 min |
| model | 4, and 4 for its planted fault | 8 to 19 min |
| tuned | 4 | about 2 to 3 min |
| tuning | 4 | about 2 to 3 min |
| cmfb | 4 | about 2 min, 11 min at ss_cold |
| flow, noise, logic | 3 | under 2 min |

The 8-core run is bound by CPU and misses the 30 minutes aimed at, and a 2-core machine needs well over two hours
(signoff/pending, ci_time, and the attempts in `doc/failures/ci-time.md`).

## 3. Pins

The macro has the following pins.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | chopped signal, 50 kΩ source in each leg, common mode vdd/2 |
| outp, outn | output | bandpass output, 2 pF load on each pin |
| ref | input | 8 kHz reference, 1 us edges |
| iref | input | 20 nA reference current, sunk |
| trim[3:0] | input | fused trim code |
| test_en | input | test mode, high |
| code[3:0], done | output | search result of sar_trim, valid while test_en and done are high; low while test_en is low |

## 4. Test mode and trim

The code is found once, in test mode at 27 C and 1.8 V, and fused into trim[3:0]. In normal mode (test_en low)
the trim mirror takes trim[3:0] and the filter's current is (72 + code)/80 of the replica's. While test_en is
high it takes code[3:0] from the search logic instead, and half a unit less, so the search decides half a step
low and the fused code is the nearest one. The search logic `rtl/sar_trim.sv` is clocked by the buffered
reference (refbuf) and held in reset while test_en is low. In each step the test comparator decides the sign of
the filter's output at each rising reference edge: lead is high when the output leads the reference, so f0 is
high and the bit under test is cleared.

The tester takes these steps.

1. Power up with the reference running, trim[3:0] at any code, and wait at least five coupling time constants of
   the comparators' input networks (at most 27 ms each over the corners, so 135 ms) for the loop to lock and the
   coupling capacitors to settle.
2. Drive the 1 mVpp 8 kHz tone in phase with the reference into inp/inn and raise test_en.
3. Wait for done (at most 14.375 ms after test_en), read code[3:0] while test_en is still high, then lower test_en and fuse
   the code into trim[3:0].

The logic's timing, counted in rising reference edges after test_en rises, is the following.

| Edge | Event |
|---|---|
| 1, 2 | test_en passes the two-flip-flop reset synchronizer |
| 3 | step 0 starts: code 8, az high |
| step start + 10 | az low: the test path is auto-zeroed in periods 1 to 10 of each step |
| step start + 11 to + 26 | the comparator's 16 decisions, which reach the logic through two flip-flops at + 13 to + 28 |
| step start + 28 | the bit under test is cleared if more than 8 of the 16 decisions lead (a tie keeps it); the next step starts with the next bit set and az high |
| 115 | after four steps: code holds the result, done rises and az stays low |

The first 12 periods of each step let the filter settle (about seven envelope time constants at Q = 5). The
search ends on the 3 + 4 x 28 = 115th rising edge after test_en, 114 to 115 periods (14.25 to 14.375 ms) after
it. Its bench, its flow through OpenROAD and a run of the whole circuit from a supply ramp with the logic in
ngspice (`make testmode`, `doc/testmode.md`) are in sections 2 and 8. That run, on the schematic at tt with test_en at 122.5 ms (five of tt's 24.5 ms coupling time
constants), found code 7 with the real test comparator in the loop, the code whose normal-mode AC f0 is nearest
8 kHz, for a trimmed f0 error of -0.027%; done rose 14.31 ms after test_en.

## 5. Use

On a fresh machine with the tools of section 6, the whole circuit from a cold start at the typical corner,
printing lock time, gain and supply current, runs with

    make system

and the tests of the measurement code and the benches run with

    make test

`make signoff` draws the core and runs every bench at every corner, `make core` signs off the drawn core alone
(DRC, LVS, extraction and the resonators row), and `make pending` lists what is not met yet. `make mismatch`
gives the spread of the untrimmed filter-to-replica f0 ratio over 30 seeds (`doc/mismatch.md`), and
`make crossings` runs the block benches at the crossed corners into `doc/crossings.md`. `make flow` takes the
search logic through the OpenROAD flow (`flow/README.md`), and `make testmode` runs the trim search on the whole
circuit from a supply ramp at tt, with the logic in ngspice, in about three hours (`doc/testmode.md`).

On a fresh clone of 7548c6b with an empty HOME, `make system`, `make test`, `make core`, `make pending`,
`make mismatch` and `make flow`, run in that order, each exited 0 (in 940, 60, 56, 0, 102 and 77 s). `make
signoff` is the sign-off run that `.ci/run` makes, `make crossings` was last run for `doc/crossings.md`, and
`make testmode` was run in a working checkout (`doc/testmode.md`); none of these three was run on that clone.

## 6. Tools

The project needs ngspice 45 (with XSPICE's d_cosim), Magic 8.3 with the sky130A PDK, Python 3 with NumPy and
pytest (and matplotlib for `make plots`, which `.ci/run` does not run or install), GNU make, Icarus Verilog 13, OpenROAD-flow-scripts with OpenROAD and Yosys (`$FLOW_HOME`), KLayout, and
`signoff`, the sign-off command
installed on the machine (`signoff help`). `signoff run signoff/buntune.toml` judges every row of the
specification; only a run whose last line is SIGNOFF PASS is signed off. Until then the rows still open stand
in `signoff/pending` with their figures and reasons.

## 7. Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one subcircuit a file |
| `layout/` | the Magic script that draws the core, and the script that plots it |
| `rtl/` | the search logic sar_trim in SystemVerilog |
| `tb/` | the logic's self-checking bench and its reset test, for Icarus |
| `flow/` | the OpenROAD flow's settings, constraints and corner script for sar_trim |
| `benches/` | sign-off benches (`system`, `tuned`, `tuning`, `trimmed`, `noise`, `cmfb`, `logic`, `flow`, and `resonators` for the core), the model bench and its block decks in `model/`, the mismatch bench in `mismatch/`, block benches in `blocks/` and the test-mode run in `testmode/` |
| `buntune/` | measurement code, the bench driver for one ngspice session, the loop's phase margin and lock transient, and the model (`model.py`) |
| `signoff/` | configurations of the macro and of the drawn core, the locked limits, the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted bugs in `tests/faults/` |
| `doc/` | design review, tuning range, loop, mismatch and crossed-corner results, and notes on design failures |

## 8. Benches

The sign-off benches are these. Each command bench simulates one die: every analysis of a run goes through one
ngspice session on one netlist, and only temperature, supply, sources and analyses change.

| Bench | Kind | What it does |
|---|---|---|
| system | deck and post script | Cold start of the whole macro (supply ramp, no initial conditions), 1 mVpp chopped tone through 50 kΩ legs, 12 ms with Gear integration. Prints the end of the comparator's hold, the first VCO edge and the detector's start, lock time (every replica period within 0.5% of the final frequency, and the final frequency within 0.1% of the reference), gain on the 8 kHz fundamental and supply current over the last 2 ms. |
| tuned | command | Starts the replica from a supply ramp with the reference held, checks 30 mV of amplitude, finds the vctrl that puts the replica at 8 kHz by secant steps in one transient, then takes the filter's f0, gain and Q from AC at code 8. |
| tuning | command | Starts the replica from a supply ramp at vctrl = 0.85 V, then steps vctrl to 1.0, 1.125, 1.4, 0.7, 0.575 and 0.3 V in the same transient and prints the replica's frequency at each, with K_osc on each segment. |
| trimmed | command | The same search at 27 C and 1.8 V, then the four-step search in one transient with the test comparator in the loop and the logic's timing (section 4): step 0 starts on the reference edge that the logic starts it on, code and az change just after the edges at which the logic changes them, and lead is read at the 16 edges whose decisions the logic counts, half a unit off; then the control search and AC at the corner with the code found. The reference pin is held low during the search so the phase detector rests, and each sample is read where the reference's rising edge would cross mid-rail. tests/test_logic.py fails if these edges or the majority differ from the RTL's in Icarus. |
| noise | deck | Tunes the filter to 8 kHz by the phase of its output, then .noise at 8 kHz. An estimate: the clocked blocks add no noise in it. |
| cmfb | command | Brings the plant to the corner's lock as the tuned bench does (code 8, reference held, vctrl found by secant steps), then, at that vctrl and a checked operating point, cuts each of the four common-mode loops between its cmfb's output and every gate that the output drives and takes its return ratio by Middlebrook's double injection (a series voltage and a shunt current, combined), with the other loops closed. Prints each loop's crossover and margin and the worst margin. |
| logic | command | Compiles `rtl/sar_trim.sv` with each testbench in Icarus (warnings fail it). `tb/sar_trim_tb.sv` runs the search against a model of the filter's phase against code, dies with f0 errors from fixed seeds, a noise term at each decision, ties and noisy samples near the decision, and checks every step's code, az, done and the final code against the nearest code that the model expects, printing logic.failures; `tb/sar_trim_reset_tb.sv` checks every output after reset and code and done at all times after, printing logic.unknown_outputs. |
| flow | command | Runs the kit's stock OpenROAD flow on sar_trim for sky130hd (`flow/run.sh`, `flow/README.md`) and prints the worst setup and hold slack over the slow and fast corners with a 5% derate, and the detailed-route violations, read from the flow's own reports. |
| model | command | Measures block parameters through the run's netlist at the corner and at 27 C and 1.8 V on the corner's process: the admittance matrices of both resonators (four AC runs, one test current each), gm2's DC curve and the replica's nonlinear conductance, the trim mirror's six groups from all 32 code ratios, the test comparator's delay, the filter's test-mode gain and .noise, the V-to-I's itot against vctrl, the pump, lead-lag filter and tail poles; repeats the resonator and trim decks on 20 mismatch seeds. `buntune/model.py` then gives the tuned f0 of the nominal die, draws 1000 dies with the seeds' covariance, searches each with the 27 C parameters (offset, delay, correlated noise, majority of 16) and takes its f0 with the corner's, and gives the loop's phase margin and lock transient. At tt it also runs the tuned bench's method on the transistors and prints the agreement. |
| resonators | deck (core.toml) | The extracted core with four schematic cmfb cells and one gmc_bias feeding both resonators, the filter's bp nodes loaded with 2 pF. Scales the bias until the replica resonator sits at 8 kHz in AC and prints the filter's f0 against it. |
