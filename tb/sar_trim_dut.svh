// ----------------------------------------------------------------------------
// sar_trim_dut.svh    sar_trim and its reference clock, shared by the testbenches
// ----------------------------------------------------------------------------

// The including module sets PERIOD (ns) and IDLE, the level that test_en and
// lead hold from time 0 until the bench drives them.

    logic       clk = 1'b0;
    logic       test_en = IDLE;
    logic       lead = IDLE;
    logic [3:0] code;
    logic       done;
    logic       az;

    sar_trim dut (.clk, .test_en, .lead, .code, .done, .az);

    always #(PERIOD / 2.0) clk = ~clk;
