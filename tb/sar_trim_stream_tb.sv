// ----------------------------------------------------------------------------
// sar_trim_stream_tb.sv    Lead stream from a file, outputs at every edge
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_trim_stream_tb;

    localparam real PERIOD = 125000.0;  // ns
    localparam int  LENGTH = 4096;

    localparam logic IDLE = 1'b0;
    `include "sar_trim_dut.svh"

    bit    stream [1:LENGTH];
    int    edges;
    int    released = 0;
    string path;

    // Edge k after release samples stream[k]; lead is set half a period ahead.
    always @(negedge clk)
        lead = test_en && released < LENGTH ? stream[released + 1] : 1'b0;

    always @(posedge clk) begin
        if (test_en)
            released++;
        #1;
        if (test_en)
            $display("edge %0d code %0d az %b done %b", released, code, az, done);
    end

    initial begin
        if (!$value$plusargs("stream=%s", path) || !$value$plusargs("edges=%d", edges))
            $fatal(1, "stream: +stream=FILE and +edges=N are needed");
        if (edges > LENGTH)
            $fatal(1, "stream: at most %0d edges", LENGTH);
        $readmemb(path, stream, 1, edges);

        repeat (3) @(posedge clk);
        #(PERIOD / 4.0) test_en = 1'b1;
        wait (released == edges);
        #(PERIOD / 4.0);
        $display("end");
        $finish;
    end

endmodule
