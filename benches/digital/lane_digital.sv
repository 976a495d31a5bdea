// Lane testbench digital side

`timescale 1ps/1ps

module lane_digital (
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

    logic req, din;

    // Pattern source
    prbs7 source (.clk(clk), .rst_n(rst_n), .advance(req), .bit_out(din));

    // Device under test
    sequencer dut (
        .clk(clk), .rst_n(rst_n), .slow(slow), .din(din),
        .req(req), .fclk(fclk), .tx(tx), .d(d)
    );

    // Bit in flight, for the sense margin's sign
    // It follows d by a cycle, so that it changes as the transmit phase starts and holds
    // past sense enable at every corner.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) expected <= 1'b0;
        else        expected <= d;

    // Received bits against sent bits
    lane_checker check (
        .clk(clk), .rst_n(rst_n), .req(req), .din(din), .tx(tx),
        .rx_clk(rx_clk), .rx_data(rx_data), .errors(errors), .done(done)
    );

endmodule
