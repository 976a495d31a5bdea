// Sequencer warm-up testbench

`timescale 1ps/1ps

module warmup_tb;

    logic clk = 1'b0, rst_n = 1'b0, slow = 1'b0;
    logic req, fclk, tx, d;

    initial slow = $test$plusargs("slow");

    // Bench clock, 1 GHz
    always #500 clk = !clk;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .slow(slow), .din(1'b1),
        .req(req), .fclk(fclk), .tx(tx), .d(d)
    );

    // Count cycles and forwarded clock edges from the release of reset
    int cycle = 0, clock_edges = 0, first_req = -1, clock_edges_before_req = 0, early_outputs = 0;
    always @(posedge clk) if (rst_n) cycle <= cycle + 1;
    always @(posedge fclk) if (rst_n) clock_edges <= clock_edges + 1;

    // Note the first req, and any req, tx or d inside the warm-up
    always @(negedge clk)
        if (rst_n) begin
            if (req && first_req < 0) begin
                first_req = cycle;
                clock_edges_before_req = clock_edges;
            end
            if (cycle < 256 && (req || tx || d)) early_outputs = early_outputs + 1;
        end

    initial begin
        #3200 rst_n = 1'b1;
        #400_000;
        $display("first_req %0d early_outputs %0d clock_edges %0d", first_req, early_outputs, clock_edges_before_req);
        $finish;
    end

endmodule
