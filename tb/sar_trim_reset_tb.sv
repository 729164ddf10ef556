// ----------------------------------------------------------------------------
// sar_trim_reset_tb.sv    Known outputs through reset with lead unknown
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_trim_reset_tb;

    localparam real PERIOD     = 125000.0;  // ns
    localparam int  PERIODS    = 28;
    localparam int  FIRST      = 11;        // first and last decision counted
    localparam int  LAST       = 26;
    localparam int  START_EDGE = 3;
    localparam int  SEARCH     = 4 * PERIODS;
    localparam real SETTLE     = 10.0;      // ns from an edge to lead going unknown

    localparam logic IDLE = 1'bx;
    `include "sar_trim_dut.svh"

    bit     after_reset = 1'b0;
    int     released = 0;
    int     observations = 0;
    int     unknown = 0;
    int     finished = 0;
    integer seed = 41;

    // ---- Unknown outputs ----
    // Icarus 13 takes a concatenation as unknown whatever its bits hold, so
    // each output is tested on its own.
    task automatic observe(input string where);
        observations++;
        if ($isunknown(code) || $isunknown(done) || $isunknown(az)) begin
            unknown++;
            if (unknown <= 20)
                $display("logic: unknown output %s at %0.3f us: code %b, done %b, az %b",
                         where, $realtime / 1000.0, code, done, az);
        end
    endtask

    always @(code or done or az)
        if (after_reset)
            observe("on a change");

    always @(posedge clk) begin
        if (test_en === 1'b1)
            released++;
        #1;
        if (after_reset)
            observe("after an edge");
    end

    always @(negedge clk)
        if (after_reset)
            observe("mid-period");

    always @(negedge test_en) begin
        released = 0;
        if (test_en === 1'b0)
            after_reset = 1'b1;
    end

    always @(posedge done)
        finished++;

    // ---- Lead ----
    // lead is unknown for most of every period. It is known only across the
    // edges whose decisions the logic counts, and unknown at every other edge.
    function automatic bit counted_edge(input int edge_number);
        int n;
        int period;
        n = edge_number - START_EDGE;
        if (test_en !== 1'b1 || n < 1 || n > SEARCH)
            return 1'b0;
        period = (n - 1) % PERIODS + 1;
        return period >= FIRST && period <= LAST;
    endfunction

    initial begin : comparator
        forever begin
            @(posedge clk);
            #(SETTLE) lead = 1'bx;
            #(PERIOD / 2.0 - SETTLE);
            if (counted_edge(released + 1))
                lead = $dist_uniform(seed, 0, 1) == 1;
        end
    end

    // ---- Sequence ----
    task automatic run_to_done(input int extra);
        wait (released == START_EDGE + SEARCH + extra);
    endtask

    initial begin : stimulus
        repeat (3) @(posedge clk);
        #(PERIOD / 2.0) test_en = 1'b0;
        repeat (4) @(posedge clk);

        // whole search, then held with lead unknown
        #(PERIOD / 3.0) test_en = 1'b1;
        run_to_done(20);

        // reset in the middle of a counting window, released just after an edge
        #(PERIOD / 2.0) test_en = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD / 2.0) test_en = 1'b1;
        wait (released == START_EDGE + 2 * PERIODS + 15);
        #(PERIOD / 4.0) test_en = 1'b0;
        repeat (2) @(posedge clk);
        #2 test_en = 1'b1;
        run_to_done(5);

        // reset shorter than a period, during an autozero
        #(PERIOD / 2.0) test_en = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD / 2.0) test_en = 1'b1;
        wait (released == START_EDGE + PERIODS + 4);
        #(PERIOD / 4.0) test_en = 1'b0;
        #1000 test_en = 1'b1;
        run_to_done(40);

        #(PERIOD / 2.0) test_en = 1'b0;
        repeat (3) @(posedge clk);
        // A run that never reached done proves nothing about the outputs.
        if (finished != 3 && unknown == 0)
            $fatal(1, "logic: reset test: %0d of 3 searches reached done", finished);
        $display("logic: reset test, %0d observations after reset", observations);
        $display("logic.unknown_outputs = %0d", unknown);
        $finish;
    end

    initial begin : watchdog
        #(2000.0 * PERIOD);
        $fatal(1, "logic: reset test did not finish");
    end

endmodule
