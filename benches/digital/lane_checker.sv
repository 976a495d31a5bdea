// Lane bit checker

module lane_checker #(
    parameter int BITS = 127,
    parameter int MAX_CYCLES_PER_BIT = 10,
    parameter int FAST_TAP = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       slow,
    input  logic       req,
    input  logic       din,
    input  logic       q,
    output logic [7:0] errors,
    output logic       done
);

    localparam int DEPTH = MAX_CYCLES_PER_BIT + 2;

    // Record each bit handed to the sequencer
    logic [DEPTH-1:0] taken, sent;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            taken <= '0;
            sent  <= '0;
        end else begin
            taken <= {taken[DEPTH-2:0], req};
            sent  <= {sent[DEPTH-2:0], din};
        end

    // Strobe q one transmit phase plus one cycle after the bit is taken
    // The bit leaves with the next rising tx, half a bit after it is taken, and q holds it
    // from the decision until the next bit's decision. The strobe leaves any decision delay
    // under 2 ns at 500 Mb/s and under 6 ns at 100 Mb/s on the right side of it. From a 2 GHz
    // bench clock the lane's fixed delays of about 1.2 ns from tx to q span more cycles, so
    // the 1 Gb/s bench strobes one cycle later (FAST_TAP of 4).
    int         tap;
    int         compared, matched;
    logic       strobe, expected;
    assign tap      = slow ? 11 : FAST_TAP;
    assign strobe   = taken[tap - 1];
    assign expected = sent[tap - 1];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            compared <= 0;
            matched  <= 0;
        end else if (strobe && compared < BITS) begin
            compared <= compared + 1;
            if (q === expected) matched <= matched + 1;
        end

    assign errors = 8'(BITS - matched);
    assign done   = compared == BITS;

endmodule
