=========================
buntune design review
=========================

1. Review of the plan
=====================

The plan was read against the specification by reviewers who had no part in it, each hunting one kind of
failure (ordinary operation, limits and mode changes, budgets), and a second reading later added four cases.
Every fault below was worked by hand from the plan's numbers. The table gives the failing case, its severity,
the fix, the test or run that covers it and its status in the first transistor-level circuit. Figures are
from the schematic, from the runs named in section 2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The test comparator at its 20 nA clock-mode bias needs 3 to 30 us to swing, so the search settles with
       f0 1.2% to 10% high.
     - high
     - A fast path of a few uA, in test mode only, behind the same input stage.
     - ``benches/blocks/comparator_test.sp``; the trimmed bench compares its code with the code whose AC f0
       is nearest 8 kHz.
     - Delay met without mismatch, missed on one of three mismatch samples (section 2).
   * - 2
     - gm2's input offset holds the bp node several mV off, and each mV moves the decision by 0.2% of f0.
     - high
     - AC coupling ahead of both comparators, and autozero of the test path while ``az`` is high.
     - Mismatch run of biquad and test comparator; the trimmed mismatch row.
     - Residual offset missed (section 2); bp DC offset not run yet.
   * - 3
     - A plain weak-inversion V-to-I gives about 60 kHz/V and an unstable loop when cold.
     - high
     - Degenerated pair for about 15 kHz/V, pump sized at the largest K_osc.
     - ``benches/blocks/vtoi.sp`` at three corners; system cold start at ss_cold.
     - K_osc within 9 to 21 kHz/V at three corners.
   * - 4
     - At the first tails the replica's swing compresses Gm by 0.7%.
     - medium
     - Linear range set to +-100 mV; midpoint-sunk degeneration (section 3).
     - ota_gm2 DC sweep at three corners; ``system.idd_ua``.
     - Flat within 0.25% at tt, 2.25% at ss_cold, 1.55% at ff_hot.
   * - 5
     - A conductance on lp and the integrators' excess phase raise the gain; a mirror in gm2's path could
       make the filter oscillate.
     - medium
     - Outputs at the pair's drains with current-source loads; cascodes on every output.
     - ota_gm2 AC phase at three corners; ``tuned.gain_db`` and ``tuned.q``.
     - Excess phase 0.5 to 0.7 mrad.
   * - 6
     - Units matched only to 3.2% make the 7-to-8 step uneven by 12% of a step.
     - medium
     - Every unit a separate W=5 L=20 nfet (100 um2).
     - Mismatch run of the trim mirror at codes 7 and 8; the model's trimmed spread.
     - Ratio sigma 0.15%, 7-to-8 step within 6% on 8 samples. The model bench fits the six trim groups to all 32
       ratios of each of 20 seeds and searches 1000 dies with them; the planted fault
       ``tests/faults/trim_bit0_wide.patch`` (bit 0 drawn at four units) takes its worst trimmed error at tt from
       1.01% to 1.95% and fails ``f0_error_trimmed_model``.
   * - 7
     - Separate decks for replica and filter simulate two dies and count the mismatch twice.
     - medium
     - One top netlist and seed in one ngspice session per run.
     - The trimmed bench reads the trim mirror ratio at code 8 at the start and at the end of its run and
       stops unless they are equal (``tests/test_benches.py`` checks the comparison).
     - Done.
   * - 8
     - From an operating point nothing starts a symmetric replica.
     - medium
     - A start-up kick inside the replica (``xkick``, a MIM from vdd to one bp side), and an amplitude check of
       30 mV before any frequency is read.
     - ``tests/test_kick.py`` runs the tuned bench on a copy without the kick and expects the amplitude
       check to fail.
     - Done.
   * - 9
     - The CI time was underestimated.
     - medium
     - The four search steps run as one transient; timed runs recorded in the README.
     - Timed CI run.
     - A clean-clone ``.ci/run`` took 77 minutes on 8 cores, over the 30 minute aim; the present time is in P9.
   * - 10
     - The gain of a chopped square read peak to peak is 2.1 dB high.
     - low
     - Gain on the 8 kHz fundamental of input and output.
     - ``tests/test_measure.py``: 1 mVpp square through a gain-100 biquad gives 40.0 +- 0.1 dB.
     - Done.
   * - 11
     - With per-side output current the plan's values give 15.9 kHz.
     - low
     - Gm is the differential output current over the differential input voltage.
     - ``tuned.f0_error_pct`` at tt.
     - Done.
   * - R1
     - A loop stuck at the end of its range reports a quick lock to its own final frequency and a passing gain.
     - high
     - The system bench prints no lock time unless the mean frequency of the last 2 ms equals the reference
       within 0.1%; the command benches print the vctrl they need.
     - Rows ``loop_on_reference``, ``tuned_vctrl_in_pump_range`` and ``trimmed_vctrl_in_pump_range``.
     - Done.
   * - R2
     - A search started before the coupling capacitors settle after power-up fuses a wrong code.
     - high
     - The coupling corner has a lower bound (6.0 to 8.7 Hz over the corners, so the longest time constant is
       about 27 ms). The tester waits five time constants after power-up before raising test_en.
     - A search from a supply ramp with that wait: ``make testmode`` (``doc/testmode.md``), the whole circuit at tt
       with sar_trim in d_cosim and test_en at 122.5 ms, five of tt's 24.5 ms time constants.
     - Done at tt on the schematic: code 7, the AC-nearest code, trimmed f0 error -0.027%. Not run at other
       corners or on the extracted core; the trimmed bench still starts its search from an operating point.
   * - R3
     - Nothing tells the test comparator when to autozero, and the synchronizer delays each sample by two
       periods.
     - high
     - The comparator has an ``az`` input. Each step lasts 28 periods. The search logic drives ``az`` high in
       periods 1 to 10 and counts the samples of periods 11 to 26, which reach it through two flip-flops by
       period 28.
     - ``rtl/sar_trim.sv``; the logic bench (``tb/sar_trim_tb.sv``, rows ``logic_bench`` and ``logic_reset``);
       ``tests/test_logic.py`` probes the RTL's counted periods and decisions in Icarus and fails if the trimmed
       bench's window, edges or majority differ; the planted fault ``tests/faults/sar_trim_late_window.patch``.
     - Done: the logic counts the comparator's decisions at edges 11 to 26 of each step (its counts at edges 13
       to 28), the trimmed bench samples and changes code and az at the same edges, and the planted late window
       fails ``logic_bench`` (5193 failures in the bench run on a patched copy here).
   * - R4
     - The model's trimmed row can find its code with corner parameters and so hide the drift.
     - medium
     - The model takes block parameters at 27 C and 1.8 V and at the corner, searches with the first set,
       evaluates with the second and prints the largest magnitude.
     - The model bench (``benches/model/run.py``).
     - Done: each die is searched with the block parameters at 27 C and 1.8 V of the corner's process and its
       f0 is taken with the corner's, so the drift (27 C to 70 C shrinks the seeds' ratio spread by about 12%)
       enters the trimmed figure.

2. First-cut figures
====================

The block figures below are from the schematic, recorded met or not. The comparator figures come from
``benches/blocks/comparator_test.sp`` (delay) and from three hand mismatch runs of that fixture (offset); K_osc
from ``benches/blocks/vtoi.sp``; the ota_gm2 figures from DC and AC sweeps of ota_gm2 alone at 80 nA of ibf
(hand runs, not committed); the trim figures from ``benches/blocks/trim_mirror.sp`` with
``signoff sim --samples 8`` at tt. Each was run once with ``signoff sim`` or plain ngspice at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (schematic)
     - tt
     - ss_cold
     - ff_hot
   * - Test comparator delay, 50 mV peak, no mismatch
     - 112 ns
     - 123 ns
     - 80 ns
   * - Test comparator offset after autozero, three mismatch samples
     - -0.82, +0.43, +4.5 mV
     - not run
     - not run
   * - K_osc at itot = 80 nA (``blk_vtoi``)
     - 17.7 kHz/V
     - 18.7 kHz/V
     - 14.2 kHz/V
   * - ota_gm2 Gm flatness over +-100 mV
     - +0.02 / -0.25%
     - +2.25%
     - -1.55%
   * - ota_gm2 excess phase at 8 kHz
     - 0.57 mrad
     - 0.47 mrad
     - 0.65 mrad
   * - Trim unit, gate area
     - W=5 L=20, 100 um2
     -
     -
   * - Trim ratio at code 8, sigma over 8 samples
     - 0.153%
     - not run
     - not run

The bp DC offset of a mismatch sample was not run.

3. Design changes made by the review of the first circuit
=========================================================

Running the whole circuit exposed faults that the plan's review did not cover. Each has a note in
``doc/failures``; the larger ones are these.

- The degeneration device of ota_gm2 sat at VDS = 0, where the kit's model gives Gm a cusp of 1% per 10 mV.
  The filter's AC saw the cusp's bottom and the oscillating replica its average, so the replica ran 3.2%
  above the filter. Two degeneration devices to a midpoint sink remove the cusp.
- The comparators' inputs stayed out of range for tens of ms after power-up, so the VCO clock stopped.
- The detector's latch sequence was lost between time steps of a long transient, so the loop hunted.
- The trimmed bench's mismatch samples showed a filter-to-replica error of about +19% and -13% before trim on
  two of four dies, far beyond the plan's +-2% and the trim's +-10% range. The search itself found the nearest
  code on every sample. The cause was the kit's m=N instances, whose copies share one mismatch draw. With
  every current-setting unit a device of its own, all ten samples meet the row (``core-mismatch``,
  ``kit-multiplier``).

4. Review of the first circuit and of the revised plan
======================================================

The design review read the first circuit and then the revised plan, and reported the cases below (C for the
circuit, P for the plan). The table gives each case with the change made, the test or run that covers it and
its status. Figures name their run and source; "clean-clone run" is the ``.ci/run`` named in README section 2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 25 25 16

   * - #
     - Case
     - Change
     - Test or run
     - Status
   * - C1
     - The noise deck took the root of ngspice's noise densities and printed 333 uV/rtHz.
     - The deck reads the densities as they are.
     - ``tests/test_noise.py`` (50 kohm gives 28.8 nV/rtHz; a factor of 2, a square or a root fail). The
       noise row at tt. The planted fault ``gm1_small_pair`` (a small gm1 input pair) must fail that row.
     - Fixed. The stretch row (100 nV/rtHz) is still missed.
   * - C2
     - The whole-circuit transient cost four to five times the deck without PFD, pump and loop filter.
     - A hand-written PFD whose state nodes are charged through 5 nA units, so a 2 us step cannot skip its
       set, clear and release, with ordinary full-rail gates around them.
     - Timed pairs of 1.5 ms of the cold start at tt (``doc/failures/pfd-fast-latch-clear.md``);
       ``benches/blocks/pll_charge.sp`` at the deck's own step control at three corners.
     - Sequence right at three corners. Cost 2.4 times the forced deck, against 1.5: open.
   * - C3
     - Mismatch samples ended at the trim's rails, from m=N instances and 16 um2 units in the bias chain.
     - Single devices; the chain cut to one matched stage (trim pfet outputs into one L=20 stack diode);
       ota_gm2 tails and degeneration as L=20 stacks; cmfb cells with three times the loop gain.
     - ``make mismatch`` (``doc/mismatch.md``, 30 seeds). The trimmed mismatch row.
     - Ratio sigma 0.67% against 0.7% (schematic, tt).
   * - C4
     - The loop filter's resistor carried 1.66 nA against a 5.5 to 7.8 nA pump.
     - A pfet pair driven through its wells with a 10 nA tail, C2 at C1/20, C1 as 11 separate units.
     - ``benches/blocks/loopfilter_r.sp`` and ``pll_charge.sp`` at three corners. The lock row.
     - Current at 0.6 V of 6.2 to 8.6 nA against at most 5.4 nA of pump; up and down within 7.2%. Lock
       row met at three corners: 9.77, 8.40 and 13.65 ms.
   * - C5
     - At ss_cold the VCO comparator's inputs stayed above the pfet pair's range after power-up.
     - A timer holds both inputs at vcm for 1.6 to 2.3 ms after power-up
       (``doc/failures/system-ss-cold-no-lock.md``).
     - ``benches/blocks/comparator_ramp.sp`` at three corners; the system bench at ss_cold.
     - Clock clean from about 1.2 to 2.5 ms at three corners. The system deck at ss_cold locked in 11.14 ms
       with only this change on the earlier circuit.
   * - C6
     - The trimmed error drifted from 27 C far beyond its 0.15% line, and the replica ran at 86 to 94 mV.
     - Every vbn copy in one model bin (``doc/failures/gmc_bias-bin-tracking.md``).
     - The tuned and trimmed rows at three corners; tuned prints the replica amplitude.
     - Untrimmed error +1.94%, +1.18%, +0.49% (ss_cold, tt, ff_hot): drift up to 0.76%, open. Amplitude 48 to
       73 mV, open.
   * - C7
     - The PFD and trim mirror were written by generators.
     - Both hand-written, each trim weight as few devices as the matching allows; generators removed.
     - No generated netlist and no m= in ``design/``.
     - Fixed.
   * - C8
     - The test comparator's offset after autozero reached 4.5 mV, with 1.87 us of delay.
     - Stage 3 and the output gate autozeroed, stages 2 and 3 at 1 uA.
     - ``benches/blocks/comparator_test.sp`` with mismatch samples.
     - Path delay 67 to 86 ns and path offset sigma 0.039 mV (20 samples, tt). A DC difference of the
       coupled gates adds 0.80 mV sigma: open (``doc/failures/comparator-coupling-offset.md``).
   * - P1
     - The budget counted only the threshold term of the kit's mismatch.
     - Budget kept on the threshold-only models that sign-off simulates; matched currents in L=20 stacks.
     - ``make mismatch``.
     - As C3.
   * - P2
     - The decision line had no room for the filter's own noise.
     - 28 periods a step: autozero in periods 1 to 10, the decisions at the edges of periods 11 to 26 counted.
     - ``tests/test_benches.py`` checks the window; the trimmed bench runs it.
     - Done. The model takes the filter's output noise in test mode from .noise (0.50 mV rms at bp at tt, 0.50 to
       0.51 mV over the corners), correlated from sample to sample by the envelope's decay (0.57 to 0.59), and
       draws it at each of the 16 decisions.
   * - P3
     - The loop margin left out C2, the sampling delay and the poles between vctrl and the replica tails.
     - C2 at C1/20.
     - ``benches/blocks/tail_ac.sp`` at three corners.
     - First pole at 5.1 kHz (tt) and 5.0 kHz (ff_hot), against above 30 kHz: open. Closed by P7. The model
       bench now fits the tail transfer at each corner's lock point (one pole and one pair) and gives 53.0, 54.1,
       53.2 and 56.8 degrees at tt, ss_cold, ff_hot and ss_hot with the detector's half-period delay and C2.
   * - P4
     - The core's row could not run on the core alone.
     - The resonators bench places four schematic cmfb cells and one gmc_bias around the extracted core.
     - ``signoff run signoff/core.toml``.
     - Met on the extracted core: -0.40%, +0.30%, -1.18% at tt, ss_cold, ff_hot.

5. Review of the drawn core and of the plan revised after it
=============================================================

The drawn core was reviewed from a clean-clone ``.ci/run`` and from single-bench runs inside the specification's
ranges (D), and the plan revised for those findings was read once more (P). The table gives each case with the
change made, the test or run that covers it and its status. Figures are from the extracted core with every other
block from its schematic; those of D1 to D6, P7 and P9 are from the clean-clone run of f2426f6, the others from
``signoff sim`` runs of the benches named, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 25 25 16

   * - #
     - Case
     - Change
     - Test or run
     - Status
   * - D1
     - At ss, 1.7 V, 70 C with high R and C the V-to-I topped out below the replica's need (7350 Hz at
       vctrl = 1.7 V), and mismatch samples at 70 C needed vctrl above 1.4 V.
     - ss_hot is a locked corner. The V-to-I runs its pair and fold at a quarter of itot with a 4:1 copy, a
       10 nA fixed current and a 2 x 17.6 nA tail, so itot spans 0.38 to 1.78 of nominal
       (``doc/tuning.md``).
     - The tuning bench and its rows ``tuning_range_top`` and ``tuning_range_bottom`` at four corners; the
       vctrl rows on the corners and on the mismatch samples.
     - Met: 9971 to 12555 Hz at 1.4 V and 3083 to 3880 Hz at 0.3 V; tuned vctrl 0.834 to 0.922 V. In the model
       bench every one of 1000 dies at each corner locks inside the pump's range (vctrl 0.820 to 0.932 V over the
       four corners); the V-to-I's own mismatch is not drawn there.
   * - D2
     - Up stayed asserted while the VCO clock was missing after power-up, so vctrl ran into the V-to-I's top
       and lock took 9.8 to 13.7 ms.
     - The detector stays in its clear until about four VCO edges follow the comparator's hold and starts on
       a falling VCO edge; C1 is preset to vdd/2 until then; the trim mirror's gate line is pulled down at
       power-up (``doc/loop.md``).
     - The system bench at four corners, with the start times it prints.
     - Lock 5.27, 5.65, 7.40, 7.14 ms at tt, ss_cold, ff_hot, ss_hot, inside the 8 ms budget (limit 15 ms). The
       clock's start after the hold varies with the comparator's hold release, noted and not mended
       (``doc/failures/comparator-hold-release-phase.md``).
       The model's acquisition from the detector's start to 0.5% is 2.93, 1.56, 3.18 and 3.69 ms, against 2.90,
       3.36, 4.63 and 4.30 ms in the system runs; the model leaves out the comparator's drift after its hold.
   * - D3
     - Tuned Q was 4.2 to 4.4 and the system gain at ff_hot 0.10 dB inside its limit.
     - gm4 on sixth-unit lines with a six-device pair, gm1 at 40 units set for 40 dB, ngl_pair tail at 0.43 of
       a unit. A row of the project's own on Q.
     - ``tuned_q`` and ``gain_resonance`` at four corners; ``function`` in the system bench;
       ``benches/blocks/gm_ratios.sp``.
     - Met: Q 5.07 to 5.20, gain 39.63 to 40.34 dB (tuned), 39.41 to 40.11 dB (system).
   * - D4
     - The supply current at tt had no margin (3.95 uA).
     - gm1's current down 8.7%, the V-to-I at 159 nA against 235 nA, the gm4 load line at a sixth of a unit.
     - ``system.idd_ua`` at tt; ``benches/blocks/current_split.sp``.
     - Met: 3.75 uA at tt against 3.8.
   * - D5
     - An AC ran from a failed operating point and read a dead filter at -60 dB.
     - Every operating point before an AC or a current reading comes from a reset session, tries a DC search,
       a supply step and a supply ramp in turn, and is checked against the filter's common modes and the trim
       mirror's ratio for the code; the bench fails and names each cause when none passes.
     - ``tests/test_operating_point.py`` hands the method a dead filter state, a bias off the code and
       ngspice's failure messages. The trimmed mismatch row on all ten samples.
     - Method done; tuned at ss_cold now reads its AC after a supply step where the DC search fails. The model
       bench's resonator decks check the same common modes and trim ratio at every operating point, on every
       seed, and stop when one is off.
   * - D6
     - By double injection at the lock, the filter bp common-mode loop had 44.7 degrees at ff_hot.
     - 0.3 pF more phase advance onto ctlbp, matched across rbp.
     - The cmfb bench at four corners.
     - Met: 47.3 to 54.1 degrees.
   * - P5
     - The planned V-to-I capped itot at 120 nA, short of the 1.45 of nominal that the budget asks for.
     - As D1; lock points sit at 29% to 73% of the pair's steering, the input keeps 0.16 V of VDS at 1.4 V and
       1.7 V.
     - ``benches/blocks/vtoi.sp`` at the locked and crossed corners.
     - Met.
   * - P6
     - Keeping Gm1 = 100 Gm4 while Gm4 drops for Q = 5 gave about 38.3 dB.
     - Gm1 set for the gain at Q = 5 (40 units), not as a multiple of Gm4.
     - ``tuned.gain_db`` and ``tuned.q`` at four corners.
     - Met, as D3.
   * - P7
     - The trim mirror's gate line and the gmc_bias node put poles near 6 kHz, and the loop kept 31 to 40
       degrees at the largest K_osc.
     - Crossover lowered: Ich 2.5 nA, R 71 Mohm, C2 = C1/38; the follower kept at its 124 nA.
     - ``benches/blocks/tail_ac.sp`` at four corners and ``buntune/loop.py`` (``doc/loop.md`` section 3,
       ``tests/test_loop.py``).
     - Met: 52.1 to 56.6 degrees at the measured K_osc, 46.9 to 49.6 degrees at 21 kHz/V. The model bench,
       from its own block decks at each corner's lock point, gives 53.0 to 56.8 degrees, and at least 52.8
       degrees over the K_osc of its 1000 dies.
   * - P8
     - A detector released when the hold ends pumps vctrl up while the replica has not started.
     - As D2.
     - The system bench at ss_hot, where the replica starts slowest.
     - Detector start 3.37 ms at ss_hot; vctrl held at vdd/2 until then.
   * - P9
     - Four corners did not fit the CI time with a 16 ms deck.
     - The system deck runs 12 ms.
     - A timed clean-clone ``.ci/run`` (README section 2).
     - Open: the clean-clone run of f2426f6 took 68 minutes (4091 s) on 8 cores, with the model bench and its fault, over the 30
       aimed at; four attempts on the trimmed bench's cost are in ``doc/failures/ci-time.md`` (signoff/pending,
       ci_time).
