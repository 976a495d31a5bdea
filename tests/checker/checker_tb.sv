// Lane checker testbench

`timescale 1ps/1ps

module checker_tb;

    // Cases, chosen by a plusarg of the case's name
    logic clk = 1'b0, rst_n = 1'b0, slow = 1'b0, clock_stuck = 1'b0, q;
    logic req, din, fclk, tx, d;
    logic [7:0] errors;
    logic done;
    int mode = 0;
    int latency = 900;

    initial begin
        slow        = $test$plusargs("slow_ideal");
        clock_stuck = $test$plusargs("clock_stuck");
        if ($test$plusargs("stuck_low"))  mode = 1;
        if ($test$plusargs("stuck_high")) mode = 2;
        if ($test$plusargs("late"))       mode = 3;
        if ($test$plusargs("floating"))   mode = 4;
        if ($test$plusargs("unknown"))    mode = 5;
        void'($value$plusargs("decision_ps=%d", latency));
    end

    // Bench clock, 1 GHz
    always #500 clk = !clk;

    prbs7 source (.clk(clk), .rst_n(rst_n), .advance(req), .bit_out(din));

    sequencer #(.WARMUP_CYCLES(32)) dut (
        .clk(clk), .rst_n(rst_n), .slow(slow), .din(din),
        .req(req), .fclk(fclk), .tx(tx), .d(d)
    );

    // Ideal lane: the bit on d is decided a fixed latency after tx rises
    logic decided = 1'b0, late_bit = 1'b0;
    // Take d at the edge, so that a decision later than a cycle still holds its own bit.
    always @(posedge tx) begin
        late_bit <= #(latency) decided;
        decided  <= #(latency) d;
    end

    always @*
        case (mode)
            1:       q = 1'b0;
            2:       q = 1'b1;
            3:       q = late_bit;
            4:       q = 1'bz;
            5:       q = 1'bx;
            default: q = decided;
        endcase

    lane_checker check (
        .clk(clock_stuck ? 1'b0 : clk), .rst_n(rst_n), .slow(slow), .req(req),
        .din(din), .q(q), .errors(errors), .done(done)
    );

    // Run 127 bits after warm-up and report
    initial begin
        #3200 rst_n = 1'b1;
        #((slow ? 10 : 2) * 1000 * 140 + 100_000);
        $display("errors %0d done %0d", errors, done);
        $finish;
    end

endmodule
