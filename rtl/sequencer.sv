// jelpadlink phase sequencer

module sequencer #(
    parameter int WARMUP_CYCLES = 256
) (
    input  logic clk,
    input  logic rst_n,
    input  logic slow,
    input  logic din,
    output logic req,
    output logic fclk,
    output logic tx,
    output logic d
);

    // Check the warm-up length
    // The ripple counter's width is fixed, so that a short warm-up for simulation changes only
    // which stage the done flag reads, never the cells.
    localparam int WARMUP_STAGES = 9;
    localparam int WARMUP_TAP = $clog2(WARMUP_CYCLES);

    if (WARMUP_CYCLES != 2 ** WARMUP_TAP || WARMUP_TAP < 2 || WARMUP_TAP >= WARMUP_STAGES)
        $error("WARMUP_CYCLES must be a power of two from 4 to 256");

    // Clocks
    // clk reaches only three gating cells. clk_warmup runs from reset to the first data bit,
    // clk_ring runs the phase ring at 100 Mb/s, and clk_out ticks only on the edges where an
    // output can change: every edge at 500 Mb/s, and edges 4, 5, 9 and 10 of a 100 Mb/s bit.
    // Each enable comes from at most one gate after a register.
    logic clk_warmup, clk_ring, clk_out;
    logic warming, out_on;
    logic ring_a, ring_a_n, ring_b, ring_c;
    logic mode_slow;

    sg13g2_slgcp_1 gate_warmup (.GCLK(clk_warmup), .GATE(warming), .CLK(clk), .SCE(1'b0));
    sg13g2_slgcp_1 gate_ring (.GCLK(clk_ring), .GATE(mode_slow), .CLK(clk), .SCE(1'b0));
    sg13g2_slgcp_1 gate_out (.GCLK(clk_out), .GATE(out_on), .CLK(clk), .SCE(1'b0));

    assign out_on = !(ring_a_n && mode_slow);

    // Reset synchroniser
    // It runs on the warm-up clock, which every reset turns back on.
    logic rst_meta, rst_sync_n;
    always_ff @(posedge clk_warmup or negedge rst_n)
        if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
        else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

    // Warm-up ripple counter
    // Stage k toggles on the fall of stage k-1, so stage k rises first after 2**k cycles of
    // clk_warmup. The SDC declares each stage's clock as generated.
    logic [WARMUP_STAGES-1:0] count, count_n;

    (* keep *) sg13g2_dfrbp_1 warmup_0 (.CLK(clk_warmup), .D(count_n[0]), .RESET_B(rst_sync_n), .Q(count[0]), .Q_N(count_n[0]));
    (* keep *) sg13g2_dfrbp_1 warmup_1 (.CLK(count_n[0]), .D(count_n[1]), .RESET_B(rst_sync_n), .Q(count[1]), .Q_N(count_n[1]));
    (* keep *) sg13g2_dfrbp_1 warmup_2 (.CLK(count_n[1]), .D(count_n[2]), .RESET_B(rst_sync_n), .Q(count[2]), .Q_N(count_n[2]));
    (* keep *) sg13g2_dfrbp_1 warmup_3 (.CLK(count_n[2]), .D(count_n[3]), .RESET_B(rst_sync_n), .Q(count[3]), .Q_N(count_n[3]));
    (* keep *) sg13g2_dfrbp_1 warmup_4 (.CLK(count_n[3]), .D(count_n[4]), .RESET_B(rst_sync_n), .Q(count[4]), .Q_N(count_n[4]));
    (* keep *) sg13g2_dfrbp_1 warmup_5 (.CLK(count_n[4]), .D(count_n[5]), .RESET_B(rst_sync_n), .Q(count[5]), .Q_N(count_n[5]));
    (* keep *) sg13g2_dfrbp_1 warmup_6 (.CLK(count_n[5]), .D(count_n[6]), .RESET_B(rst_sync_n), .Q(count[6]), .Q_N(count_n[6]));
    (* keep *) sg13g2_dfrbp_1 warmup_7 (.CLK(count_n[6]), .D(count_n[7]), .RESET_B(rst_sync_n), .Q(count[7]), .Q_N(count_n[7]));
    (* keep *) sg13g2_dfrbp_1 warmup_8 (.CLK(count_n[7]), .D(count_n[8]), .RESET_B(rst_sync_n), .Q(count[8]), .Q_N(count_n[8]));

    // Bring the end of the warm-up back to clk
    // The tap settles up to a few ns after its edge at the slow corner, so it is sampled like an
    // asynchronous input.
    logic warmup_seen, warmup_done, unused_seen_n, unused_done_n;

    sg13g2_dfrbp_1 warmup_sample (.CLK(clk_warmup), .D(count[WARMUP_TAP]), .RESET_B(rst_sync_n), .Q(warmup_seen), .Q_N(unused_seen_n));
    sg13g2_dfrbp_1 warmup_end (.CLK(clk_warmup), .D(warmup_seen), .RESET_B(rst_sync_n), .Q(warmup_done), .Q_N(unused_done_n));

    // Mark the first data bit
    // started rises at the end of the first req and releases tx. Its inverted output stops the
    // warm-up clock, which has nothing left to do once data runs.
    logic started;
    sg13g2_dfrbp_1 first_bit (.CLK(clk_warmup), .D(started || req), .RESET_B(rst_sync_n), .Q(started), .Q_N(warming));

    // Phase ring
    // A five-state ring for the five cycles of a half at 100 Mb/s: 000, 001, 011, 110, 100.
    // Its clock stops at 500 Mb/s with the ring at 000, where a 100 Mb/s bit starts. ring_a is
    // high in the last two cycles of each half.
    logic ring_c_next, unused_b_n, unused_c_n;
    assign ring_c_next = !(ring_a || ring_b);

    sg13g2_dfrbp_1 phase_a (.CLK(clk_ring), .D(ring_b), .RESET_B(rst_sync_n), .Q(ring_a), .Q_N(ring_a_n));
    sg13g2_dfrbp_1 phase_b (.CLK(clk_ring), .D(ring_c), .RESET_B(rst_sync_n), .Q(ring_b), .Q_N(unused_b_n));
    sg13g2_dfrbp_1 phase_c (.CLK(clk_ring), .D(ring_c_next), .RESET_B(rst_sync_n), .Q(ring_c), .Q_N(unused_c_n));

    // Forwarded clock and transmit phase
    // Every clk_out edge toggles them except the one that starts the last cycle of a slow bit,
    // which is the only clk_out edge with ring_b high. tx is held in reset until the first data
    // bit. fclk, tx and d leave from the same kit cell on clk_out, each driving its port alone
    // while copies feed the logic, so that phase_buf sees them within a few ps of each other.
    logic fclk_copy, toggle;
    assign toggle = fclk_copy ~^ ring_b;

    sg13g2_dfrbpq_1 fclk_port (.CLK(clk_out), .D(toggle), .RESET_B(rst_sync_n), .Q(fclk));
    sg13g2_dfrbpq_1 fclk_logic (.CLK(clk_out), .D(toggle), .RESET_B(rst_sync_n), .Q(fclk_copy));
    sg13g2_dfrbpq_1 tx_port (.CLK(clk_out), .D(toggle), .RESET_B(started), .Q(tx));

    // Last cycle of each bit
    // On a clk_out edge in the second half, ring_b marks the next cycle as the last. In the first
    // half, ring_a is low only at 500 Mb/s, whose next cycle is always the last. req is held in
    // reset until the warm-up is over.
    logic req_next;
    assign req_next = fclk_copy ? ring_b : ring_a_n;

    always_ff @(posedge clk_out or negedge warmup_done)
        if (!warmup_done) req <= 1'b0;
        else              req <= req_next;

    // Data, taken at the start of each bit
    logic d_copy, d_next;
    assign d_next = req ? din : d_copy;

    sg13g2_dfrbpq_1 d_port (.CLK(clk_out), .D(d_next), .RESET_B(rst_sync_n), .Q(d));
    sg13g2_dfrbpq_1 d_logic (.CLK(clk_out), .D(d_next), .RESET_B(rst_sync_n), .Q(d_copy));

    // Mode pin, sampled at each bit boundary and applied at the next one
    // The boundary is the clk_out edge after a cycle with fclk high and ring_b low, which a
    // four-input multiplexer decodes and applies in one gate. ring_b is high only at 100 Mb/s,
    // so the mode register's hold inputs for ring_b high are tied to 1, which unloads mode_slow.
    logic mode_meta, meta_next, mode_next;

    sg13g2_mux4_1 meta_select (.X(meta_next), .A0(mode_meta), .A1(slow), .A2(mode_meta), .A3(mode_meta), .S0(fclk_copy), .S1(ring_b));
    sg13g2_mux4_1 mode_select (.X(mode_next), .A0(mode_slow), .A1(mode_meta), .A2(1'b1), .A3(1'b1), .S0(fclk_copy), .S1(ring_b));
    sg13g2_dfrbpq_1 meta (.CLK(clk_out), .D(meta_next), .RESET_B(rst_sync_n), .Q(mode_meta));
    sg13g2_dfrbpq_1 mode (.CLK(clk_out), .D(mode_next), .RESET_B(rst_sync_n), .Q(mode_slow));

endmodule
