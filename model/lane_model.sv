// Lane real-number model

module lane_model (
    input  logic clk,
    input  logic d,
    output logic q
);

    // Channel, from the bench parameter cgap (7 fF at the 2 um gap)
    real cgap;
    // N2 without the channel: the model bench's capacitance copy of the extracted slice, C_N2 less cgap
    real c_n2_own;
    // N3 with its dummy: the same capacitance copy
    real c_n3;

    // N1's step from the receiver's release to the sense mark, per bit and previous bit, because the
    // transmitter's precharge leaves N1 a little off VDD/2: data_tx in the model bench, into its pad
    // estimate and the channel
    real swing_one_after_one, swing_one_after_zero, swing_zero_after_one, swing_zero_after_zero;

    // Charge left on N2 and N3 by the released precharge switches and equaliser: the slice with
    // sense enable held low and its far plate held by a precharged data_tx
    real q_sw2, q_sw3;

    // Kickback on N2 and N3 from sense enable's start to the sense mark, per input polarity: the
    // decision instance, on known charges stepped into N2
    real q_kb2_one, q_kb3_one, q_kb2_zero, q_kb3_zero;

    // Share of N2's step that reaches N3 before sense enable, through the input pair's gates and its
    // floating tail, per step direction: the decision instance against the switch instance
    real share_one, share_zero;

    // Previous decision's kickback that the precharge leaves on N2 and N3 at the next release, per
    // decided polarity: the decision instance
    real q_res2_one, q_res3_one, q_res2_zero, q_res3_zero;

    // Decision time from sense enable's rise to the SR latch, t0 + tau ln(1 V / |input|), per
    // polarity: the decision instance at two input sizes
    real t0_one, tau_one, t0_zero, tau_zero;

    // Sense enable's rise to its fall: the model bench's receiver phases
    real window;

    // Input-referred noise sigma: .noise of the slice in precharge (sampled) and sensing, an estimate
    real noise_sigma;

    // Input offset of the sense flip-flop: 0 in the model bench, k sigma of the offset bench in the sweeps
    real offset;

    integer noise_on;
    integer seed;

    real sensed;
    real input_difference;
    real decision_time;
    logic decided_one;
    logic sent_one;

    // Read every parameter, refusing to run without one
    function automatic real parameter_value(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("lane_model: no +%s", name);
            $fatal(1);
        end
        return value;
    endfunction

    initial begin
        cgap        = parameter_value("cgap");
        c_n2_own    = parameter_value("c_n2_own");
        c_n3        = parameter_value("c_n3");
        swing_one_after_one   = parameter_value("swing_one_after_one");
        swing_one_after_zero  = parameter_value("swing_one_after_zero");
        swing_zero_after_one  = parameter_value("swing_zero_after_one");
        swing_zero_after_zero = parameter_value("swing_zero_after_zero");
        q_sw2       = parameter_value("q_sw2");
        q_sw3       = parameter_value("q_sw3");
        q_kb2_one   = parameter_value("q_kb2_one");
        q_kb3_one   = parameter_value("q_kb3_one");
        q_kb2_zero  = parameter_value("q_kb2_zero");
        q_kb3_zero  = parameter_value("q_kb3_zero");
        share_one   = parameter_value("share_one");
        share_zero  = parameter_value("share_zero");
        q_res2_one  = parameter_value("q_res2_one");
        q_res3_one  = parameter_value("q_res3_one");
        q_res2_zero = parameter_value("q_res2_zero");
        q_res3_zero = parameter_value("q_res3_zero");
        t0_one      = parameter_value("t0_one");
        tau_one     = parameter_value("tau_one");
        t0_zero     = parameter_value("t0_zero");
        tau_zero    = parameter_value("tau_zero");
        window      = parameter_value("window");
        noise_sigma = parameter_value("noise_sigma");
        offset      = parameter_value("offset");
        if (!$value$plusargs("noise=%d", noise_on)) noise_on = 0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (c_n2_own <= 0.0 || c_n3 <= 0.0 || cgap <= 0.0 || tau_one <= 0.0 || tau_zero <= 0.0) begin
            $display("lane_model: capacitances and decision time constants must be positive");
            $fatal(1);
        end
        q = 1'b0;
        decided_one = 1'b0;
        sent_one = 1'b0;
    end

    // Sensed difference N2 - N3 at the sense mark
    // N2 steps by N1's swing times Cc / C_N2, of which a share reaches N3 through the input pair.
    // Both nodes carry the switch charge, the kickback up to the mark and the previous decision's
    // residual, each a charge over its node's capacitance, so these cancel while C_N3 matches C_N2.
    function automatic real sensed_difference(input logic bit_value, input logic previous_bit,
                                              input logic previous_decision);
        real c_n2, v_n1, step, v_n2, v_n3;
        c_n2 = c_n2_own + cgap;
        if (bit_value) v_n1 = previous_bit ? swing_one_after_one : swing_one_after_zero;
        else           v_n1 = previous_bit ? swing_zero_after_one : swing_zero_after_zero;
        step = cgap * v_n1 / c_n2;
        v_n2 = step + (q_sw2 + (bit_value ? q_kb2_one : q_kb2_zero)
                       + (previous_decision ? q_res2_one : q_res2_zero)) / c_n2;
        v_n3 = (bit_value ? share_one : share_zero) * step
             + (q_sw3 + (bit_value ? q_kb3_one : q_kb3_zero)
                + (previous_decision ? q_res3_one : q_res3_zero)) / c_n3;
        return v_n2 - v_n3;
    endfunction

    // Gaussian sample, Box-Muller on the seeded generator
    function automatic real gaussian();
        real first, second;
        first  = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        second = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    // Regeneration time from sense enable to the SR latch
    function automatic real regeneration(input real difference);
        real size;
        size = (difference < 0.0) ? -difference : difference;
        if (size < 1e-9) size = 1e-9;
        if (difference > 0.0) return t0_one + tau_one * $ln(1.0 / size);
        return t0_zero + tau_zero * $ln(1.0 / size);
    endfunction

    // Decide each bit on its transmit phase
    // A decision later than sense enable's fall never sets the SR latch, which then holds the
    // previous bit, and the next bit's residual is taken as that bit's.
    always @(posedge clk) begin
        sensed = sensed_difference(d, sent_one, decided_one);
        sent_one = d;
        input_difference = sensed - offset + (noise_on != 0 ? noise_sigma * gaussian() : 0.0);
        decision_time = regeneration(input_difference);
        if (decision_time <= window) begin
            decided_one = (input_difference > 0.0);
            q <= (input_difference > 0.0);
        end
    end

endmodule
