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

RESULTS_TABLE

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
