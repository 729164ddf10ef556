# Layout flow of sar_trim

The trim search logic (`rtl/sar_trim.sv`) is synthesised, placed and routed by the machine's
OpenROAD-flow-scripts ($FLOW_HOME) on the sky130hd platform. The RTL is read through yosys's slang front end.
Timing is repaired and reported at a slow and a fast corner in one session, with a 5% derate on cells and nets,
early and late. Every product is written under `build/flow/`, and nothing is written into $FLOW_HOME.

## 1. Setup

The design's settings in `config.mk` are the following.

| Setting | Value |
|---|---|
| Platform | sky130hd |
| Slow corner | sky130_fd_sc_hd__ss_100C_1v60 |
| Fast corner | sky130_fd_sc_hd__ff_n40C_1v95 |
| Synthesis view | the platform's tt_025C_1v80 |
| Hold repair margin | 0.1 ns |
| Core utilisation target | 30% |
| Placement density | 0.5 |
| Cell GDS streamed | the PDK's sky130_fd_sc_hd.gds (doc/failures/flow-platform-cell-gds.md) |
| Threads | 1 (FLOW_CORES sets more) |

After the final report, `corners.tcl` reads the extraction again for each corner and writes the worst setup
and hold slack of each to `reports/sky130hd/sar_trim/base/6_corners.rpt`
(doc/failures/flow-shared-extraction-corners.md).

## 2. Constraints

The constraints in `constraint.sdc` are these.

| Port | Constraint |
|---|---|
| clk | 125 us period (the 8 kHz reference), uncertainty 0.2 ns setup and 0.05 ns hold, clock tree propagated after CTS |
| test_en, lead | asynchronous: input delay 0 against clk, max delay 5 ns into the first synchronizer stage with clock latency ignored, no hold or removal check |
| code[3:0], done, az | output delay 1000 ns (max) and 0 (min) against clk, 20 fF load |
| every input | driven by sky130_fd_sc_hd__buf_2 |

## 3. Results

The figures below come from one run of `make flow` (which runs `benches/flow.py`, and through it
`flow/run.sh`), timed on the routed layout with OpenRCX extraction, on one thread while other simulations
shared the machine. It took 93 s of wall time, 65 s of it in the flow's steps.

| Figure | Slow | Fast | Worst |
|---|---|---|---|
| Setup slack | 4.3964 ns | 4.8096 ns | 4.3964 ns |
| Hold slack | 0.2898 ns | 0.1155 ns | 0.1155 ns |

The worst setup path is the 5 ns bound on lead into lead_sync[0], and every path clocked from register to
register or to a port has over 123 us of slack. The worst hold slack is the removal check on code[2]'s reset
pin, fed from reset_sync[1] through a buffer that placement inserted. The detailed router ended with no violation and no
antenna violation.

The layout has the following size.

| Quantity | Value |
|---|---|
| Die | 66.55 um by 66.55 um |
| Cells, without fill and tap cells | 118 |
| Flip-flops | 27 |
| Utilisation, with tap cells | 36.5% |
| Wire length after detailed routing | 2142 um |

OpenSTA run by hand with one corner loaded at a time, on 6_final.v and 6_final.spef and on 6_final.odb with the
same SPEF, both with `constraint.sdc` and propagated clocks, gave the four slacks above in every printed digit.
Magic's full DRC and the kit's KLayout deck (sky130A_mr.drc with feol, beol and offgrid) found no error in
6_final.gds. Neither check is run by the bench.

## 4. Use

`make flow` runs the flow and prints its figures. The bench `flow` in signoff/buntune.toml runs the same script
once, without corners, and judges setup_slack_ns, hold_slack_ns and route_violations. A missing tool, a failed
step, a missing or unreadable report, or a corner report that differs from the flow's own worst slack by more
than 25 ps ends it with a non-zero exit and no figure.
