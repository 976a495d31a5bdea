// Lane model testbench

`timescale 1ns/1ps

module lane_model_tb;

    localparam real PERIOD = 2.0;

    logic clk = 1'b0;
    logic d;
    logic q;
    logic [6:0] state = 7'h7f;

    integer bits, skip, count, errors, ones, zeros;
    real margin_one, margin_zero, sum_one, sum_zero, worst;

    lane_model lane (.clk(clk), .d(d), .q(q));

    initial begin
        if (!$value$plusargs("bits=%d", bits)) bits = 127;
        if (!$value$plusargs("skip=%d", skip)) skip = 0;
        if (bits <= skip) begin
            $display("lane_model_tb: +bits must exceed +skip");
            $fatal(1);
        end
        errors = 0;
        ones = 0;
        zeros = 0;
        margin_one = 1e9;
        margin_zero = 1e9;
        sum_one = 0.0;
        sum_zero = 0.0;
        $display("lane_model_tb: %0d bits of PRBS7, the first %0d unmeasured", bits, skip);

        // Send PRBS7, x^7 + x^6 + 1, as the lane benches do
        for (count = 0; count < bits; count = count + 1) begin
            d = state[6];
            state = {state[5:0], state[6] ^ state[5]};
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;

            // Compare after the model has decided
            if (count >= skip) begin
                errors = errors + (q !== d);
                if (d) begin
                    ones = ones + 1;
                    sum_one = sum_one + lane.sensed;
                    if (lane.sensed < margin_one) margin_one = lane.sensed;
                end else begin
                    zeros = zeros + 1;
                    sum_zero = sum_zero - lane.sensed;
                    if (-lane.sensed < margin_zero) margin_zero = -lane.sensed;
                end
            end
            if (count > 0 && count % 1000000 == 0) $display("lane_model_tb: %0d bits, %0d errors", count, errors);
        end

        // Report the figures
        worst = (margin_one < margin_zero) ? margin_one : margin_zero;
        $display("bits = %0d", bits - skip);
        $display("errors = %0d", errors);
        $display("diff_mv = %.4f", 1e3 * worst);
        $display("margin_one_mv = %.4f", 1e3 * margin_one);
        $display("margin_zero_mv = %.4f", 1e3 * margin_zero);
        $display("mean_one_mv = %.4f", ones > 0 ? 1e3 * sum_one / ones : 0.0);
        $display("mean_zero_mv = %.4f", zeros > 0 ? 1e3 * sum_zero / zeros : 0.0);
        $finish;
    end

endmodule
