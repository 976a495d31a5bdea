// Lane checker testbench

`timescale 1ps/1ps

module checker_tb;

    // Cases, chosen by a plusarg of the case's name
    logic clk = 1'b0, rst_n = 1'b0, slow = 1'b0, q;
    logic req, din, fclk, tx, d;
    logic [7:0] errors;
    logic done;
    int mode = 0;
    int half_ps = 500;
    int clock_ps = 300;
    int latency = 900;
    bit clock_stuck, drop_edge, spare_edge;

    initial begin
        slow        = $test$plusargs("slow_ideal");
        clock_stuck = $test$plusargs("clock_stuck");
        drop_edge   = $test$plusargs("drop_edge");
        spare_edge  = $test$plusargs("spare_edge");
        if ($test$plusargs("stuck_low"))  mode = 1;
        if ($test$plusargs("stuck_high")) mode = 2;
        if ($test$plusargs("late"))       mode = 3;
        if ($test$plusargs("floating"))   mode = 4;
        if ($test$plusargs("unknown"))    mode = 5;
        void'($value$plusargs("decision_ps=%d", latency));
        void'($value$plusargs("half_ps=%d", half_ps));
        void'($value$plusargs("clock_ps=%d", clock_ps));
    end

    // Bench clock, 1 GHz unless half_ps is given
    always #(half_ps) clk = !clk;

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

    // Receiving clock, fclk delayed by the clock path
    // drop_edge leaves out the 60th rising edge, and spare_edge adds a pulse in every bit
    // after its decision, while ck is low.
    logic ck = 1'b0, rx_clk = 1'b0;
    int   rises = 0;
    always @(fclk) ck <= #(clock_ps) fclk;
    always @(ck)
        if (!ck) rx_clk = 1'b0;
        else begin
            rises = rises + 1;
            if (!clock_stuck && !(drop_edge && rises == 60)) rx_clk = 1'b1;
        end
    always @(posedge tx)
        if (spare_edge) begin
            #(3 * half_ps) rx_clk = 1'b1;
            #(half_ps / 5) rx_clk = 1'b0;
        end

    // Ideal output register, 150 ps from clock to output
    logic rx_data = 1'b0;
    always @(posedge rx_clk) rx_data <= #150 q;

    lane_checker check (
        .clk(clk), .rst_n(rst_n), .req(req), .din(din), .tx(tx),
        .rx_clk(rx_clk), .rx_data(rx_data), .errors(errors), .done(done)
    );

    // Run 127 bits after warm-up and report
    initial begin
        #3200 rst_n = 1'b1;
        #((slow ? 10 : 2) * 2 * half_ps * 140 + 100 * half_ps);
        $display("errors %0d done %0d", errors, done);
        $finish;
    end

endmodule
