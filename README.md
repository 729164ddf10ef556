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
MIM capacitors, `biquad` and `replica` the rest of each resonator, and `buntune` the top level.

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

All figures below are from the schematic (no block is drawn yet) and come from one run of `.ci/run` on a clean
clone of commit 29332c0 with an empty HOME, on 8 cores, which ended SIGNOFF OPEN with 10 of 20 items passed
(run folders `build/signoff/buntune/spec/BENCH/CORNER`). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V,
0 C, high R and C) and ff_hot (ff, 1.9 V, 70 C, low R and C).

| Row (limit) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Whole circuit, gain on the 8 kHz fundamental (40 +- 1.5 dB) | 39.87 dB | no lock (33.49 dB) | 39.39 dB | system |
| Lock from cold start (at most 15 ms) | 11.14 ms | no lock | 12.01 ms | system |
| VCO against the reference, last 2 ms (within 0.1%) | -0.022% | +23.04% (vctrl at 1.69 V) | -0.017% | system |
| Supply current, locked (at most 4 uA) | 3.06 uA | (tt only) | (tt only) | system |
| Tuned f0 error, code 8 (within 4%) | +0.299% | +0.067% | +0.225% | tuned |
| Tuned gain at resonance (40 +- 1.5 dB) | 39.89 dB | 40.48 dB | 39.40 dB | tuned |
| Tuned Q | 4.95 | 4.89 | 5.02 | tuned |
| vctrl for 8 kHz, code 8 (pump range 0.3 to 1.4 V) | 0.932 V | 0.938 V | 0.941 V | tuned |
| Trimmed f0 error (within 1.5%) | +0.297%, code 8 | -1.013%, code 7 | +0.223%, code 8 | trimmed |
| CMFB phase margin, worst of four loops (at least 45 deg) | 69.1 deg | 68.9 deg | 69.9 deg | cmfb |
| Input-referred noise at 8 kHz, .noise estimate (at most 150 nV/rtHz, stretch 100) | 111.0 nV/rtHz | (tt only) | (tt only) | noise |

The trimmed mismatch row runs five samples of the tt process at 0 C and at 70 C (limit 1.5%). Each sample's
search found the code whose AC f0 is nearest 8 kHz, and every sample meets the row.

| Sample | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| 0 C | -1.14%, code 13 | +0.57%, code 2 | +0.36%, code 5 | -0.07%, code 3 | +0.64%, code 5 |
| 70 C | +0.83%, code 13 | -0.25%, code 2 | +0.33%, code 5 | -0.29%, code 3 | +0.36%, code 5 |

At ss_cold the loop does not lock (`doc/failures/system-ss-cold-no-lock.md`), and the gain printed there is
that of a filter tuned 23% high. The replica oscillates at 88 mV peak at tt, 94 mV at ss_cold and 84 mV at
ff_hot in the tuned runs, above the designed 60 mV.

The two figures below are written by `doc/plots.py` (`make plots`) from the tuned and system runs at tt of the
run named above. The loop hunts for about 9 ms before it settles, a sign of the loop filter's slew-limited
resistor (`doc/failures/loopfilter-slew-limit.md`).

![Filter response at code 8, tt](doc/figures/filter_response.png)

![Cold start at tt](doc/figures/cold_start.png)

The whole `.ci/run` named above took 77 minutes (4629 s) on 8 cores, of which `signoff run` took 4560 s, far
above the 30 minutes aimed at. Its runs took, by the times of their run folders: system 38 minutes at tt, 46
at ff_hot and 9 at ss_cold (where the post stops early); trimmed 12 minutes at tt, 12 to 37 minutes on the
mismatch samples, 29 and 32 minutes at ff_hot and ss_cold; tuned 2 to 20 minutes; noise 34 s; cmfb 4 s. The
runs add up to about 390 CPU minutes, so a 2-core machine would need over three hours. The unit devices
that replaced the kit's m=N groups (`doc/failures/kit-multiplier.md`) roughly doubled the cost: the same
clean-clone run before them took 38 minutes and about 210 CPU minutes.

## 4. Use

On a fresh machine with the tools of section 5, the whole circuit from a cold start at the typical corner,
printing lock time, gain and supply current, runs with

    make system

and the tests of the measurement code and the benches run with

    make test

`make signoff` runs every bench at every corner, as CI does, and `make pending` lists what is not met yet.

## 5. Tools

The project needs ngspice 45, Python 3 with NumPy and pytest, GNU make and `signoff`, the sign-off command
installed on the machine (`signoff help`). `signoff run signoff/buntune.toml` judges every row of the
specification; only a run whose last line is SIGNOFF PASS is signed off. Until then the rows still open stand
in `signoff/pending` with their figures and reasons.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one subcircuit a file; `design/generate/` writes the netlists marked as generated |
| `benches/` | sign-off benches (`system`, `tuned`, `trimmed`, `noise`, `cmfb`) and block benches in `blocks/` |
| `buntune/` | measurement code and the bench driver for one ngspice session |
| `signoff/` | configuration, the locked limits, the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted bugs in `tests/faults/` |
| `doc/` | design review and notes on design failures |

## 7. Benches

The sign-off benches are these. Each command bench simulates one die: every analysis of a run goes through one
ngspice session on one netlist, and only temperature, supply, sources and analyses change.

| Bench | Kind | What it does |
|---|---|---|
| system | deck and post script | Cold start of the whole macro (supply ramp, no initial conditions), 1 mVpp chopped tone through 50 kΩ legs, 16 ms. Prints lock time (every replica period within 0.5% of the final frequency, and the final frequency within 0.1% of the reference), gain on the 8 kHz fundamental and supply current over the last 2 ms. |
| tuned | command | Starts the replica from a supply ramp with the reference held, checks 30 mV of amplitude, finds the vctrl that puts the replica at 8 kHz by secant steps in one transient, then takes the filter's f0, gain and Q from AC at code 8. |
| trimmed | command | The same search at 27 C and 1.8 V, then the four-step search in one transient with the test comparator in the loop (28 reference periods a step, autozero in periods 1 to 10, majority of the 16 samples of periods 11 to 26, which two flip-flops deliver to the logic by the step's end, half a unit off), then the control search and AC at the corner with the code found. The reference pin is held low during the search so the phase detector rests; each sample is read where the reference's rising edge would cross mid-rail. |
| noise | deck | Tunes the filter to 8 kHz by the phase of its output, then .noise at 8 kHz. An estimate: the clocked blocks add no noise in it. |
| cmfb | deck | Opens each of the four common-mode loops at its control line and prints the worst phase margin. |
