// ----------------------------------------------------------------------------
// sar_trim.sv    Four-step trim search clocked by the reference
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_trim (
    input  logic       clk,
    input  logic       test_en,
    input  logic       lead,
    output logic [3:0] code,
    output logic       done,
    output logic       az
);

    localparam int PERIODS   = 28;
    localparam int AUTOZERO  = 10;
    // Two flip-flops delay each sample, so the counts of periods 13 to 28 are the
    // comparator's decisions at the edges of periods 11 to 26.
    localparam int COUNT_FIRST = 13;
    localparam int SAMPLES     = 16;

    // ---- Reset and sample synchronizers ----
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge test_en)
        if (!test_en) reset_sync <= 2'b00;
        else          reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    logic [1:0] lead_sync;
    logic       sample;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) lead_sync <= 2'b00;
        else          lead_sync <= {lead_sync[0], lead};

    assign sample = lead_sync[1];

    // ---- Search state ----
    logic       running;
    logic [4:0] period;      // periods completed in the step, 0 to 27
    logic [1:0] step;
    logic [3:0] kept;        // bits decided so far
    logic [4:0] leads;

    logic       counting;
    logic [4:0] total;
    logic       clear_bit;
    logic [3:0] decided;
    logic [3:0] trial_bit;

    assign counting  = period >= 5'(COUNT_FIRST - 1);
    assign total     = leads + 5'(sample);
    assign trial_bit = 4'b1000 >> step;
    // A tie keeps the bit.
    assign clear_bit = total > 5'(SAMPLES / 2);
    assign decided   = clear_bit ? kept : (kept | trial_bit);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            running <= 1'b0;
            period  <= '0;
            step    <= '0;
            kept    <= '0;
            leads   <= '0;
            code    <= '0;
            az      <= 1'b0;
            done    <= 1'b0;
        end else if (!running) begin
            if (!done) begin
                running <= 1'b1;
                code    <= 4'b1000;
                az      <= 1'b1;
            end
        end else if (period == 5'(PERIODS - 1)) begin
            period <= '0;
            leads  <= '0;
            kept   <= decided;
            if (step == 2'd3) begin
                running <= 1'b0;
                done    <= 1'b1;
                code    <= decided;
            end else begin
                step <= step + 2'd1;
                code <= decided | (trial_bit >> 1);
                az   <= 1'b1;
            end
        end else begin
            period <= period + 5'd1;
            if (counting)
                leads <= total;
            if (period == 5'(AUTOZERO - 1))
                az <= 1'b0;
        end

endmodule
