# buntune

buntune is the 8 kHz gm-C bandpass amplifier of the chopper channel of a pacemaker accelerometer, a
transistor-level hard macro on SKY130 (1.8 V devices, 1.7 to 1.9 V, 0 to 70 C). A fully differential biquad
amplifies the chopped signal by 40 dB with a Q of 5. Its centre frequency is held on the chopper clock by an
indirect PLL that locks a replica of the filter's gm2/gm3 resonator, run as an oscillator, to the 8 kHz
reference, and mirrors the bias current that does so into the filter. The centre frequency therefore follows
from the match between filter and replica, never from absolute gm or C. A 4-bit trim sets the
filter-to-replica current ratio over +-10% in 1.25% steps; in test mode a successive-approximation search finds
the code at 27 C and 1.8 V.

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

## 2. Pins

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
| code[3:0], done | output | search result (held low: the search logic is not in the netlist yet) |

## 3. Results

The figures below come from one run of `.ci/run` on a clean clone of commit e48adde with an empty HOME, on 8
cores, which exited 0 in 34 minutes (2013 s). signoff/core.toml ended SIGNOFF PASS and signoff/buntune.toml
SIGNOFF OPEN with 12 of 20 items passed (run folders `build/signoff/buntune/spec/BENCH/CORNER`). Every bench
simulated the core from its extraction and every other block from its schematic. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.7 V, 0 C, high R and C) and ff_hot (ff, 1.9 V, 70 C, low R and C).

| Row (limit) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Whole circuit, gain on the 8 kHz fundamental (40 +- 1.5 dB) | 39.12 dB | 39.64 dB | 38.60 dB | system |
| Lock from cold start (at most 15 ms) | 9.77 ms | 8.40 ms | 13.65 ms | system |
| VCO against the reference, last 2 ms (within 0.1%) | +0.000% | -0.016% | +0.031% | system |
| Supply current, locked (at most 4 uA) | 3.95 uA | (4.10 uA, tt only) | (4.01 uA, tt only) | system |
| Tuned f0 error, code 8 (within 4%) | +1.18% | +1.94% | +0.49% | tuned |
| Tuned gain at resonance (40 +- 1.5 dB) | 39.35 dB | 39.94 dB | 38.85 dB | tuned |
| Tuned Q | 4.26 | 4.42 | 4.17 | tuned |
| Replica amplitude, tuned | 62.2 mV | 73.3 mV | 47.7 mV | tuned |
| vctrl for 8 kHz, code 8 (pump range 0.3 to 1.4 V) | 1.052 V | 1.065 V | 1.109 V | tuned |
| Trimmed f0 error (within 1.5%) | +0.14%, code 7 | -0.13%, code 6 | -0.65%, code 7 | trimmed |
| vctrl at the fused code (0.3 to 1.4 V) | 1.052 V | 1.065 V | 1.109 V | trimmed |
| CMFB phase margin, worst of four loops (at least 45 deg) | 54.3 deg | 55.3 deg | 53.7 deg | cmfb |
| Input-referred noise at 8 kHz, .noise estimate (at most 150 nV/rtHz, stretch 100) | 102.7 nV/rtHz | (tt only) | (tt only) | noise |
| Drawn core alone, filter f0 against the replica's (within 4%) | -0.40% | +0.30% | -1.18% | resonators (core.toml) |

The trimmed mismatch row runs five samples of the tt process at 0 C and at 70 C (limit 1.5%). Sample 4 at
70 C gave no figure, because the filter's AC peak lay at the edge of its sweep, and sample 1 at 70 C needed
vctrl = 1.45 V, above the pump's range.

| Sample | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| 0 C | -0.65%, code 7 | -0.20%, code 8 | +0.32%, code 7 | -0.63%, code 6 | -0.44%, code 7 |
| 70 C | -0.40%, code 7 | +0.16%, code 8 | +0.26%, code 7 | no figure | -0.25%, code 7 |

The drawn core passes DRC (Magic and the kit's KLayout deck) and LVS, and signoff/core.toml ends SIGNOFF PASS,
with its planted layout fault caught by LVS. The spread of the untrimmed filter-to-replica f0 ratio is 0.67%
(1 sigma, 30 seeds, schematic, `make mismatch`, `doc/mismatch.md`).

The figure of the filter response and the cold start below are from an earlier circuit (commit 29332c0) and
were not redrawn from this run.

![Filter response at code 8, tt](doc/figures/filter_response.png)

![Cold start at tt](doc/figures/cold_start.png)

The table below gives each bench's wall time in that run, with eight runs sharing the machine, and the time
points and Newton iterations that `rusage all` reported at the end of each tt run of the clean-clone run of
c860c09, whose circuits were the same.

| Bench | Runs | Wall time each | Time points, tt | Newton iterations, tt |
|---|---|---|---|---|
| system | 3 | 13 to 19 min | 28954 | 390961 |
| trimmed | 13 | 8 to 12 min | 21618 | 138650 |
| tuned | 3 | 2 to 3 min | 5648 | 30370 |
| noise | 1 | 48 s | (no transient) | 17471 |
| cmfb | 3 | under 10 s | (no transient) | 499 |
| resonators (core.toml) | 3 | under 20 s | (no transient) | not read |

The same benches took about a third less wall time in the run of c860c09 (23 minutes in all), where fewer
runs overlapped. The system transient takes 13.5 Newton iterations a point, against 2 to 5 for a healthy one,
and the deck costs 2.4 times the same deck with vctrl forced and no PFD, pump or loop filter
(`doc/failures/pfd-fast-latch-clear.md`). The runs add up to 115 to 190 CPU minutes (the two clean-clone runs), so a 2-core machine needs
well over an hour.

## 4. Use

On a fresh machine with the tools of section 5, the whole circuit from a cold start at the typical corner,
printing lock time, gain and supply current, runs with

    make system

and the tests of the measurement code and the benches run with

    make test

`make signoff` draws the core and runs every bench at every corner, `make core` signs off the drawn core alone
(DRC, LVS, extraction and the resonators row), and `make pending` lists what is not met yet. `make mismatch`
gives the spread of the untrimmed filter-to-replica f0 ratio over 30 seeds (`doc/mismatch.md`), and
`make crossings` runs the block benches at the crossed corners into `doc/crossings.md`.

## 5. Tools

The project needs ngspice 45, Magic 8.3 with the sky130A PDK, Python 3 with NumPy and pytest, GNU make and
`signoff`, the sign-off command
installed on the machine (`signoff help`). `signoff run signoff/buntune.toml` judges every row of the
specification; only a run whose last line is SIGNOFF PASS is signed off. Until then the rows still open stand
in `signoff/pending` with their figures and reasons.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one subcircuit a file |
| `layout/` | the Magic script that draws the core, and the script that plots it |
| `benches/` | sign-off benches (`system`, `tuned`, `tuning`, `trimmed`, `noise`, `cmfb`, and `resonators` for the core), the mismatch bench in `mismatch/` and block benches in `blocks/` |
| `buntune/` | measurement code, the bench driver for one ngspice session and the loop's phase-margin arithmetic |
| `signoff/` | configurations of the macro and of the drawn core, the locked limits, the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted bugs in `tests/faults/` |
| `doc/` | design review, tuning range, loop, mismatch and crossed-corner results, and notes on design failures |

## 7. Benches

The sign-off benches are these. Each command bench simulates one die: every analysis of a run goes through one
ngspice session on one netlist, and only temperature, supply, sources and analyses change.

| Bench | Kind | What it does |
|---|---|---|
| system | deck and post script | Cold start of the whole macro (supply ramp, no initial conditions), 1 mVpp chopped tone through 50 kΩ legs, 12 ms with Gear integration. Prints the end of the comparator's hold, the first VCO edge and the detector's start, lock time (every replica period within 0.5% of the final frequency, and the final frequency within 0.1% of the reference), gain on the 8 kHz fundamental and supply current over the last 2 ms. |
| tuned | command | Starts the replica from a supply ramp with the reference held, checks 30 mV of amplitude, finds the vctrl that puts the replica at 8 kHz by secant steps in one transient, then takes the filter's f0, gain and Q from AC at code 8. |
| tuning | command | Starts the replica from a supply ramp at vctrl = 0.85 V, then steps vctrl to 1.0, 1.125, 1.4, 0.7, 0.575 and 0.3 V in the same transient and prints the replica's frequency at each, with K_osc on each segment. |
| trimmed | command | The same search at 27 C and 1.8 V, then the four-step search in one transient with the test comparator in the loop (28 reference periods a step, autozero in periods 1 to 10, majority of the 16 samples of periods 11 to 26, which two flip-flops deliver to the logic by the step's end, half a unit off), then the control search and AC at the corner with the code found. The reference pin is held low during the search so the phase detector rests; each sample is read where the reference's rising edge would cross mid-rail. |
| noise | deck | Tunes the filter to 8 kHz by the phase of its output, then .noise at 8 kHz. An estimate: the clocked blocks add no noise in it. |
| cmfb | deck | Opens each of the four common-mode loops at its control line and prints the worst phase margin. |
| resonators | deck (core.toml) | The extracted core with four schematic cmfb cells and one gmc_bias feeding both resonators, the filter's bp nodes loaded with 2 pF. Scales the bias until the replica resonator sits at 8 kHz in AC and prints the filter's f0 against it. |
