# Test-mode run of the whole circuit

`make testmode` runs the trim search as the tester runs it, on the whole circuit at tt (27 C, 1.8 V), from a
supply ramp. The search logic `rtl/sar_trim.sv` runs inside ngspice through d_cosim (Icarus Verilog's vvp,
`benches/testmode/sar_trim_cosim.sv` packing its pins into one input and one output vector), in the macro
`buntune_search` of `design/buntune.spice`, where the logic drives code[3:0], done and the test comparator's
az instead of the tie-offs of `buntune`. The real test comparator decides lead in the loop. The run is too
long for CI. Every leaf is simulated from its schematic, the core included; the extracted core was not run
here.

## 1. Sequence

The deck `benches/testmode/testmode.sp` applies the following.

| Time | Event |
|---|---|
| 0 to 0.1 ms | supply and the 20 nA reference current ramp up; trim pins at code 8, test_en low |
| 0.1 ms on | the loop starts and locks on the 8 kHz reference (lock at tt about 6.3 ms) |
| 122.5 ms | test_en rises on a falling reference edge, five coupling time constants (24.5 ms each at tt) after power-up; the 1 mVpp tone starts in phase with the reference |
| edges 1 and 2 after test_en | test_en's reset synchronizer releases the logic |
| edge 3 | step 0: code 8, az high |
| 28 periods a step | az high for periods 1 to 10; the samples of edges 11 to 26 reach the logic through two flip-flops and decide at edge 28 |
| edge 115 (14.3125 ms after test_en) | done high, code holds the result |

The run ends three periods after done. The post script `benches/testmode/post.py` then checks that the loop was
locked on the reference before test_en (every replica period of the last ones within 0.5% of the final
frequency, and that within 0.1% of 8 kHz), reads each step's code, its autozero length and its 16 counted
samples from the record, checks that every logic pin sits at a level half a period after each clock edge and
that the logic's codes follow the majority of the samples read, and that code and done hold after done. It
then takes the normal-mode filter f0 from AC at the vctrl held before test_en, for the code found and its
neighbours until 8 kHz is bracketed, and prints the AC-nearest code and the trimmed f0 error.

## 2. Time-step settings

While the locked loop only waits for the coupling capacitors, from 16 ms to 4 ms before test_en, ngspice's
truncation-error factor for XSPICE circuits (xtrtol) is raised from 7 to 30. It is 7, the system deck's value,
for the cold start and lock and for the last 4 ms (32 periods) before test_en and the whole search, so the state
that the search starts from is settled under the system deck's own step control. ngspice lowers trtol to 1 for
a circuit with an XSPICE device unless xtrtol is set; a change of xtrtol between a stop and a resume takes
effect on the resume, which a small RC circuit with an adc_bridge showed here (over the second millisecond it
took 186 time points unchanged and 54 after xtrtol was set to 50).

`TESTMODE_WAIT` and `TESTMODE_STEPS` shorten the run while developing it. Such a run writes to
`build/testmode/dev`, prints that it is a development setting, and gives no AC-nearest code.

## 3. Development run

Before the full run, `make testmode TESTMODE_WAIT=4m TESTMODE_STEPS=1` (22.9 CPU minutes) ran one step from
test_en at 4 ms. The post script stopped at its lock check, since the loop locks at about 6.3 ms at tt, so it
gave no code; the record read directly showed the sequence: step 0 started at 4.3129 ms, the third rising
reference edge after test_en, with code 8 and az high for 10.00 periods, 16 of its 16 samples led, and step 1
started 28 periods later with code 4. The full run below was started with the deck as committed.

## 4. Result

`make testmode`, started on 369ecd3 (later commits change only comments in design/buntune.spice among the files
it reads), gave the following. The transient took 171.2 CPU minutes (176.7 minutes of wall time, sharing the
machine with a CI run for 42 of them).

| Figure | Value |
|---|---|
| Lock from the supply ramp | 5.393 ms |
| VCO against the reference, last 16 periods before test_en | -0.0115% |
| vctrl, mean of the last 2 ms before test_en | 0.7990 V |
| test_en | 122.501 ms |
| Step 0 | starts 122.813 ms, code 8, az high 10.00 periods, 16 of 16 samples lead: bit 3 cleared |
| Step 1 | starts 126.313 ms, code 4, az high 10.00 periods, 0 of 16 lead: bit 2 kept |
| Step 2 | starts 129.813 ms, code 6, az high 10.00 periods, 0 of 16 lead: bit 1 kept |
| Step 3 | starts 133.313 ms, code 7, az high 10.00 periods, 0 of 16 lead: bit 0 kept |
| Shift of vctrl during the search | -0.03 mV |
| done | 136.813 ms, on the 115th rising reference edge after test_en |
| Code found | 7 |
| Normal-mode f0 from AC at 0.7990 V | code 7: 7997.85 Hz (-0.027%), code 8: 8081.80 Hz (+1.022%) |
| AC-nearest code | 7 |
| Trimmed f0 error | -0.027% |

The code that the logic found with the real test comparator in the loop equals the AC-nearest code. Every
logic pin sat at a level half a period after each clock edge, the logic's codes followed the majority of the
samples read from the record, and code and done held from done to the end of the run. The trimmed bench at tt,
on the extracted core and from an operating point, fuses the same code 7 (+0.16%, README section 2); this run
simulates the core from its schematic, whose lock point is 0.799 V against the extracted core's 0.843 V. This run
is of the netlist before the filter's bp control line gained 0.3 pF of phase advance from each output
(`doc/failures/cmfb-bp-control-line.md`), and it was not rerun after that change.

The run is of the schematic at tt only. It was not run at another corner, on the extracted core, or over
mismatch, and its samples were all unanimous, so it does not exercise a decision near a tie; the logic bench
does that against its phase model.
