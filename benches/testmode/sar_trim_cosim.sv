// ----------------------------------------------------------------------------
// sar_trim_cosim.sv    sar_trim packed for d_cosim
// ----------------------------------------------------------------------------

// ivlng advances the logic in units of the top module's time unit, and a module
// without one runs in seconds, so the wrapper sets it. It is compiled first and
// the unit carries over to sar_trim.
`timescale 1ns / 1ps

// d_cosim maps its node lists onto the ports bit by bit, the first node on the
// most significant bit. One vector each way keeps that order fixed.
module sar_trim_cosim (
    input  logic [2:0] pins_in,     // clk, test_en, lead
    output logic [5:0] pins_out     // code[3:0], done, az
);

    sar_trim search (
        .clk     (pins_in[2]),
        .test_en (pins_in[1]),
        .lead    (pins_in[0]),
        .code    (pins_out[5:2]),
        .done    (pins_out[1]),
        .az      (pins_out[0])
    );

endmodule
