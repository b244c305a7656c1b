// Trim search testbench top

`timescale 1ns / 1ps

module trim_search_bench #(
    parameter int PULSES = 32,
    parameter int PERIOD = 200
);

    // Run the clock here rather than from Python, which makes the
    // simulation about ten times faster in Icarus
    localparam real HALF_PERIOD_NS = 25.0;

    logic       clock_run = 1'b0;
    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       hit;
    logic       test_pulse;
    logic [5:0] trim;
    logic       busy;
    logic       done;

    always #(HALF_PERIOD_NS) if (clock_run) clk = ~clk;

    trim_search #(.PULSES(PULSES), .PERIOD(PERIOD)) dut (.*);

endmodule
