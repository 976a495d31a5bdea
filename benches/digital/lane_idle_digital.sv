// Lane testbench digital side with clock stops and a second reset

`timescale 1ps/1ps

module lane_idle_digital #(
    parameter int RUN_CYCLES   = 280,
    parameter int STOP_CYCLES  = 200,
    parameter int GAP_CYCLES   = 16,
    parameter int RESET_CYCLES = 1000,
    parameter int BITS         = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       slow,
    input  logic       rx_clk,
    input  logic       rx_data,
    output logic       fclk,
    output logic       tx,
    output logic       d,
    output logic       expected,
    output logic       done,
    output logic [7:0] errors
);

    localparam int STOP_HIGH  = RUN_CYCLES;
    localparam int STOP_LOW   = STOP_HIGH + STOP_CYCLES + GAP_CYCLES;
    localparam int RESET      = STOP_LOW + STOP_CYCLES + GAP_CYCLES;
    localparam int RESET_DONE = RESET + RESET_CYCLES;

    // Schedule on the free-running bench clock
    int cycle;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                  cycle <= 0;
        else if (cycle < RESET_DONE) cycle <= cycle + 1;

    logic hold_high, hold_low, lane_reset;
    assign hold_high = cycle >= STOP_HIGH && cycle < STOP_HIGH + STOP_CYCLES;
    assign hold_low  = cycle >= STOP_LOW && cycle < STOP_LOW + STOP_CYCLES;

    // Second reset, asserted and released on the bench clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) lane_reset <= 1'b0;
        else        lane_reset <= cycle >= RESET && cycle < RESET_DONE;

    logic lane_rst_n;
    assign lane_rst_n = rst_n && !lane_reset;

    // Gate the clock while low, once fclk sits at the level asked for
    // A stop waits up to one cycle for that level, so it lasts STOP_CYCLES or one cycle less.
    logic enable, lane_clk;
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) enable <= 1'b1;
        else        enable <= !(hold_high && fclk || hold_low && !fclk);
    assign lane_clk = clk && enable;

    logic req, din;

    // Pattern source
    prbs7 source (.clk(lane_clk), .rst_n(lane_rst_n), .advance(req), .bit_out(din));

    // Device under test
    sequencer dut (
        .clk(lane_clk), .rst_n(lane_rst_n), .slow(slow), .din(din),
        .req(req), .fclk(fclk), .tx(tx), .d(d)
    );

    // Bit in flight
    always_ff @(posedge lane_clk or negedge lane_rst_n)
        if (!lane_rst_n) expected <= 1'b0;
        else             expected <= d;

    // Received bits against sent bits, from the first request after the second reset
    lane_checker #(.BITS(BITS)) check (
        .clk(lane_clk), .rst_n(lane_rst_n), .req(req), .din(din), .tx(tx),
        .rx_clk(rx_clk), .rx_data(rx_data), .errors(errors), .done(done)
    );

endmodule
