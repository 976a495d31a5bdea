// Clock-stop testbench schedule

`timescale 1ps/1ps

module schedule_tb;

    logic clk = 1'b0, rst_n = 1'b0, q = 1'b0;
    logic fclk, tx, d, expected, done;
    logic [7:0] errors;
    logic stuck;

    initial stuck = $test$plusargs("stuck");

    // Bench clock, 1 GHz
    always #500 clk = !clk;

    // Ideal receiving clock and register, 300 ps after fclk and 150 ps from clock to output
    logic rx_clk = 1'b0, rx_data = 1'b0;
    always @(fclk) rx_clk <= #300 fclk;
    always @(posedge rx_clk) rx_data <= #150 q;

    lane_idle_digital dut (
        .clk(clk), .rst_n(rst_n), .slow(1'b0), .rx_clk(rx_clk), .rx_data(rx_data),
        .fclk(fclk), .tx(tx), .d(d), .expected(expected), .done(done), .errors(errors)
    );

    // Ideal receiver: the bit on d is decided 700 ps into its transmit phase
    always @(posedge tx) if (!stuck) q <= #700 d;

    // Report every gap of the forwarded clock longer than 100 ns
    time last_edge = 0;
    always @(fclk) begin
        if ($time - last_edge > 100_000)
            $display("gap %0d ns level %0d", ($time - last_edge) / 1000, !fclk);
        last_edge = $time;
    end

    initial begin
        #4000 rst_n = 1'b1;
        #2_100_000;
        $display("done %0d errors %0d", done, errors);
        $finish;
    end

endmodule
