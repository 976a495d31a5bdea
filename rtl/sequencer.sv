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

    localparam int WARMUP_BITS = $clog2(WARMUP_CYCLES);
    localparam int LOW_BITS = (WARMUP_BITS + 1) / 2;
    localparam int HIGH_BITS = WARMUP_BITS - LOW_BITS;

    // Check the warm-up counter's split
    // The low half must count on for two cycles after the high half fills, because
    // high_full follows the high half a cycle late.
    if (LOW_BITS < 2 || HIGH_BITS < 1)
        $error("WARMUP_CYCLES must be 8 or more");

    // Reset synchroniser
    logic rst_meta, rst_sync_n;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
        else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

    // Mode pin synchroniser
    logic slow_meta, slow_sync;
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) {slow_sync, slow_meta} <= 2'b00;
        else             {slow_sync, slow_meta} <= {slow_meta, slow};

    // Phase state
    // Every decision is registered a cycle ahead, so that no path has more than about two
    // gates between registers. half_end_n is low in the last cycle of each half, which is
    // every cycle at 500 Mb/s. At 100 Mb/s step holds cycles 1 to 3 of the half, one-hot,
    // and is zero in cycles 0 and 4.
    logic       mode_slow;
    logic       half_end_n;
    logic [3:1] step;
    logic       ready;
    logic       warmup_done;

    logic bit_end;
    assign bit_end = fclk && !half_end_n;

    // Half-period toggle, also the forwarded clock
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) fclk <= 1'b0;
        else             fclk <= fclk ~^ half_end_n;

    // Apply the mode pin at a bit boundary only
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n)  mode_slow <= 1'b0;
        else if (bit_end) mode_slow <= slow_sync;

    // Gated clocks
    // The half and step registers and the warm-up counter are idle at 500 Mb/s and after
    // warm-up, so they sit behind the kit's gating cell to keep their clock energy out of
    // the bit. The half registers also run while the synchronised pin asks for 100 Mb/s,
    // because half_end_n must take the new mode at the bit boundary that applies it.
    // Each gating cell's enable comes straight from a register, because the cell's clock pin
    // sits near the root of the tree while the registers sit at its leaves, which leaves the
    // enable a few hundred ps less than a cycle. half_on leads mode_slow || slow_sync by
    // reading slow_meta, and stays on a cycle longer when 100 Mb/s ends, which is harmless.
    logic clk_half, clk_warmup;
    logic half_on, warming;
    sg13g2_slgcp_1 gate_half (.GCLK(clk_half), .GATE(half_on), .CLK(clk), .SCE(1'b0));
    sg13g2_slgcp_1 gate_warmup (.GCLK(clk_warmup), .GATE(warming), .CLK(clk), .SCE(1'b0));

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) half_on <= 1'b0;
        else             half_on <= mode_slow || slow_meta;

    // Mark the last cycle of the next half
    always_ff @(posedge clk_half or negedge rst_sync_n)
        if (!rst_sync_n) half_end_n <= 1'b0;
        else             half_end_n <= bit_end ? slow_sync : mode_slow && !step[3];

    // Step through a half at 100 Mb/s
    always_ff @(posedge clk_half or negedge rst_sync_n)
        if (!rst_sync_n) step <= '0;
        else             step <= {step[2:1], half_end_n && step == '0};

    // Warm-up of the clock receiver
    // The forwarded clock runs with tx, d and req held low until the receiving clock pad
    // has recentred, then data starts at a bit boundary. The counter is split in two halves
    // with a registered carry, and warmup_done rises on the counter's last value, from the
    // high half's full flag of the cycle before and the low half's next-to-last value.
    logic [LOW_BITS-1:0]  warmup_low;
    logic [HIGH_BITS-1:0] warmup_high;
    logic                 low_full, low_near, high_full;

    always_ff @(posedge clk_warmup or negedge rst_sync_n)
        if (!rst_sync_n) begin
            warmup_low  <= '0;
            warmup_high <= '0;
            low_full    <= 1'b0;
            low_near    <= 1'b0;
            high_full   <= 1'b0;
            warmup_done <= 1'b0;
        end else begin
            warmup_low  <= warmup_low + 1'b1;
            warmup_high <= warmup_high + low_full;
            low_full    <= warmup_low == LOW_BITS'(-2);
            low_near    <= warmup_low == LOW_BITS'(-3);
            high_full   <= &warmup_high;
            warmup_done <= warmup_done || (high_full && low_near);
        end

    // Start data on the first bit that had its request
    always_ff @(posedge clk_warmup or negedge rst_sync_n)
        if (!rst_sync_n) begin
            ready   <= 1'b0;
            warming <= 1'b1;
        end else begin
            ready   <= ready || req;
            warming <= !(ready || req);
        end

    // Transmit phase
    // A req always ends a bit, so the cycle after it is low and the first tx waits for ready.
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) tx <= 1'b0;
        else             tx <= (fclk ~^ half_end_n) && ready;

    // Data, taken at the start of each bit
    // Once warm-up is over req ends every bit, and before the first req d is still low.
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) d <= 1'b0;
        else if (req)    d <= din;

    // Data request in the last cycle of a bit, from the phase of the cycle before it
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) req <= 1'b0;
        else             req <= warmup_done && (mode_slow ? step[3] && fclk : !fclk);

endmodule
