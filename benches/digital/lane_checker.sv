// Lane bit checker

module lane_checker #(
    parameter int BITS = 127
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       req,
    input  logic       din,
    input  logic       tx,
    input  logic       rx_clk,
    input  logic       rx_data,
    output logic [7:0] errors,
    output logic       done
);

    // Record each bit handed to the sequencer
    logic sent [BITS];
    int   taken;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) taken <= 0;
        else if (req && taken < BITS) begin
            sent[taken] <= din;
            taken       <= taken + 1;
        end

    // Count the transmit phases sent
    int launched;
    always_ff @(posedge tx or negedge rst_n)
        if (!rst_n) launched <= 0;
        else        launched <= launched + 1;

    // Compare on the receiving clock
    // rx_clk rises at the start of every transmit phase, after the sequencer's tx of that
    // phase, so launched - 1 numbers the phase of each edge. The receiver registers a bit on
    // the edge of the phase after its own, and this register reads it on the edge after that,
    // as the receiving logic would, so each edge compares the bit sent two phases before its
    // own. A spare edge with no new bit compares nothing, and a bit whose edge never comes is
    // never compared, which leaves done low.
    int compared, matched, next;
    always_ff @(posedge rx_clk or negedge rst_n)
        if (!rst_n) begin
            compared <= 0;
            matched  <= 0;
            next     <= 0;
        end else begin : compare
            int index;
            index = launched - 3;
            if (index >= next && index < BITS) begin
                compared <= compared + 1;
                next     <= index + 1;
                if (rx_data === sent[index]) matched <= matched + 1;
            end
        end

    assign errors = 8'(BITS - matched);
    assign done   = compared == BITS;

endmodule
