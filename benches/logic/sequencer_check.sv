// Sequencer self-checking testbench

`timescale 1ps/1ps

module sequencer_check;

    localparam int WARMUP_CYCLES = 256;
    localparam int RANDOM_CYCLES = 200_000;
    localparam int RESET_TEST_CYCLES = 600;
    localparam int REPORT_LIMIT = 20;

    // Bench clock, 1 GHz
    logic clk = 1'b0;
    always #500 clk = !clk;

    // Random run
    logic rst_n = 1'b0, slow = 1'b0, din = 1'b0;
    logic req, fclk, tx, d;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .slow(slow), .din(din),
        .req(req), .fclk(fclk), .tx(tx), .d(d)
    );

    // Reset test, one sequencer at each speed, every register unknown at the start
    logic       reset_test_n;
    logic [3:0] fast_outputs, slow_outputs;

    sequencer reset_fast (
        .clk(clk), .rst_n(reset_test_n), .slow(1'b0), .din(1'b1),
        .req(fast_outputs[0]), .fclk(fast_outputs[1]), .tx(fast_outputs[2]), .d(fast_outputs[3])
    );

    sequencer reset_slow (
        .clk(clk), .rst_n(reset_test_n), .slow(1'b1), .din(1'b1),
        .req(slow_outputs[0]), .fclk(slow_outputs[1]), .tx(slow_outputs[2]), .d(slow_outputs[3])
    );

    // Wait a random offset into the cycle, clear of both clock edges
    task automatic wait_offset(inout int seed);
        int offset;
        offset = 20 + $unsigned($random(seed)) % 920;
        if (offset >= 480 && offset < 520) offset = offset + 40;
        #(offset);
    endtask

    // Drive random data a quarter cycle after each edge
    int data_seed = 1;
    always @(posedge clk) din <= #250 $random(data_seed);

    // Toggle the mode pin at random times, during warm-up and in mid-pattern
    int mode_seed = 2, pin_changes = 0;
    initial
        forever begin
            repeat (20 + $unsigned($random(mode_seed)) % 400) @(posedge clk);
            wait_offset(mode_seed);
            slow = !slow;
            pin_changes++;
        end

    // Assert reset at random times, mostly in mid-bit, for a fraction of a cycle up to a few bits
    int reset_seed = 3, resets = 0, resets_in_data = 0;
    logic in_data;
    initial begin
        #3300 rst_n = 1'b1;
        forever begin
            repeat (50 + $unsigned($random(reset_seed)) % 2500) @(posedge clk);
            wait_offset(reset_seed);
            resets++;
            if (in_data) resets_in_data++;
            rst_n = 1'b0;
            #(1 + $unsigned($random(reset_seed)) % 6000);
            @(posedge clk);
            wait_offset(reset_seed);
            rst_n = 1'b1;
        end
    end

    // Reference model of the port contract
    // The reset is released through two registers, so the first bit starts two edges after
    // rst_n rises, at 500 Mb/s. The slow pin is sampled at each bit boundary and sets the
    // length of the bit that starts at the next one, through two registers that reset with
    // the sequencer. Each half of a bit is one cycle at 500 Mb/s and five at 100 Mb/s, fclk
    // and tx are high in the second half, and req is high in the last cycle of each bit once
    // the warm-up is over: 256 cycles of the counter, which starts with the first bit, and two
    // more for its end to reach clk. d takes din at the end of each req cycle.
    localparam int SETTLED = 1_000_000;

    int   edges_since_release;
    int   place;
    logic pin_meta;
    logic mode, half, started, expect_d;
    logic working, half_done, last_cycle, expect_fclk, expect_req, expect_tx;
    int   bits, slow_bits, requests, mode_changes;

    assign working     = edges_since_release >= 2;
    assign half_done   = place == (mode ? 4 : 0);
    assign last_cycle  = half && half_done;
    assign expect_fclk = working && half;
    assign expect_req  = working && last_cycle && edges_since_release > WARMUP_CYCLES + 4;
    assign expect_tx   = expect_fclk && started;
    assign in_data     = started;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            edges_since_release = 0;
            place = 0;
            pin_meta = 1'b0;
            {mode, half, started, expect_d} = 4'b0000;
        end else begin
            logic was_request, was_last, was_half_done;
            was_request   = expect_req;
            was_last      = last_cycle;
            was_half_done = half_done;

            // Advance the phase and take the data of a request
            if (working) begin
                if (was_request) begin
                    expect_d = din;
                    started  = 1'b1;
                    requests++;
                end
                if (was_last) begin
                    bits++;
                    if (mode) slow_bits++;
                    if (mode != pin_meta) mode_changes++;
                    mode     = pin_meta;
                    pin_meta = slow;
                    half     = 1'b0;
                    place    = 0;
                end else if (was_half_done) begin
                    half  = 1'b1;
                    place = 0;
                end else begin
                    place++;
                end
            end
            if (edges_since_release < SETTLED) edges_since_release++;
        end

    // Compare the outputs with the model in mid-cycle
    int failures = 0, compared = 0;

    task automatic compare(string name, logic value, logic expected);
        if (value !== expected) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("failure at %0t ps, cycle %0d after reset: %s is %b, expected %b",
                         $time, edges_since_release - 1, name, value, expected);
        end
    endtask

    always @(negedge clk) begin
        compare("req", req, expect_req);
        compare("fclk", fclk, expect_fclk);
        compare("tx", tx, expect_tx);
        compare("d", d, expect_d);
        compared++;
    end

    // Count unknown outputs of the reset test on both clock phases and at the release
    int unknown_outputs = 0, reset_samples = 0;

    task automatic sample_reset_test();
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if ($isunknown(fast_outputs[bit_index])) unknown_outputs++;
            if ($isunknown(slow_outputs[bit_index])) unknown_outputs++;
        end
        reset_samples++;
    endtask

    initial begin
        #1 reset_test_n = 1'b0;
        fork
            begin
                #20_300 reset_test_n = 1'b1;
                #1 sample_reset_test();
            end
            repeat (RESET_TEST_CYCLES) begin
                @(negedge clk) #1 sample_reset_test();
                @(posedge clk) #1 sample_reset_test();
            end
        join
    end

    // Run by count and report
    initial begin
        repeat (RANDOM_CYCLES / 50_000) begin
            repeat (50_000) @(posedge clk);
            $display("sequencer_check: %0d cycles, %0d bits, %0d failures", compared, bits, failures);
        end
        $display("checked %0d cycles, %0d bits, %0d of them slow, %0d requests, %0d mode changes, %0d pin changes, %0d resets, %0d in data",
                 compared, bits, slow_bits, requests, mode_changes, pin_changes, resets, resets_in_data);
        $display("reset test: %0d samples of 8 outputs", reset_samples);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("sequencer_check finished");
        $finish;
    end

endmodule
