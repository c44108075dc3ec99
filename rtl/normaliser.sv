// ============================================================================
//  normaliser.sv          Gear gain terms and reference constants
// ============================================================================

module normaliser #(
    // nominal gains of the PVT and acquisition gears, codes per reference
    // frequency (10.6) from the mean bank steps of the model bench's tt plant
    // at 2.0 GHz, and their alphas (2^-8). The PVT gear's dead-beat step
    // rests on ALPHA_PVT (loop_filter.sv).
    parameter logic [15:0] N_PVT     = 16'd614,    //   9.60, 10.42 MHz
    parameter logic [15:0] N_ACQ     = 16'd7246,   // 113.2, 0.883 MHz
    parameter logic [7:0]  ALPHA_PVT = 8'd32,      // 2^-3
    parameter logic [7:0]  ALPHA_ACQ = 8'd16,      // 2^-4
    parameter int          SETTLE    = 8           // cycles the inputs stand before a commit
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  mode,               // gear the terms are for
    input  logic [7:0]  alpha,              // tracking, 2^-8
    input  logic [15:0] n_trk,              // tracking, cells per reference frequency, 10.6
    input  logic [15:0] reciprocal,         // 2^21 / period in steps
    input  logic [15:0] period,             // steps, 8 fraction bits
    input  logic [15:0] fcw_fraction,
    output logic [15:0] period_used,        // the period the outputs were formed with
    output logic [15:0] reciprocal_used,
    output logic [17:0] terms,              // three gain terms {enable, negative, shift[3:0]}
    output logic signed [26:0] gain_period, // G P, 2^-16 cells or codes
    output logic [26:0] advance,            // frac(FCW) P, steps with 20 fraction bits
    output logic [26:0] retreat,            // P - frac(FCW) P
    output logic [27:0] restart_back,       // -(6 frac(FCW) P modulo P)
    output logic [27:0] restart_forward,    // P - (6 frac(FCW) P modulo P)
    output logic [2:0]  restart_wraps,      // floor(6 frac(FCW) P / P)
    output logic [89:0] check_bounds,       // m P - frac(FCW) P, m = -2 to 3, 1/16 steps, 15 bits each
    output logic        ready               // the terms belong to the present gear
);

    localparam logic [2:0] MODE_PVT = 3'd1;
    localparam logic [2:0] MODE_ACQ = 3'd2;
    localparam logic [2:0] MODE_CAL = 3'd3;

    // ------------------------------------------------------------------------
    //  Inputs
    // ------------------------------------------------------------------------
    // The inputs are captured, and the results are committed once the
    // captures have stood for SETTLE cycles. The logic between is therefore
    // a multicycle path of SETTLE cycles (knipl_logic.sdc), and no output
    // moves while its inputs are in transition.

    logic [7:0]  alpha_q, alpha_used;
    logic [15:0] n_q, n_used, reciprocal_q, period_q, fraction_q, fraction_used;
    logic [3:0]  settle;
    logic        changed;

    logic [7:0]  alpha_in;
    logic [15:0] n_in;
    always_comb begin
        case (mode)
            MODE_PVT:           begin alpha_in = ALPHA_PVT; n_in = N_PVT; end
            MODE_ACQ, MODE_CAL: begin alpha_in = ALPHA_ACQ; n_in = N_ACQ; end
            default:            begin alpha_in = alpha;     n_in = n_trk; end
        endcase
    end

    assign changed = alpha_in != alpha_q || n_in != n_q || reciprocal != reciprocal_q
                     || period != period_q || fcw_fraction != fraction_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            alpha_q      <= '0;
            n_q          <= '0;
            reciprocal_q <= '0;
            period_q     <= '0;
            fraction_q   <= '0;
            settle       <= '0;
        end else if (changed) begin
            alpha_q      <= alpha_in;
            n_q          <= n_in;
            reciprocal_q <= reciprocal;
            period_q     <= period;
            fraction_q   <= fcw_fraction;
            settle       <= '0;
        end else if (settle != 4'(SETTLE + 1)) begin
            settle <= settle + 4'd1;
        end
    end

    // ------------------------------------------------------------------------
    //  Gain terms
    // ------------------------------------------------------------------------
    // G = alpha N / P cells or codes per step, as G 2^15 below 8. Twelve bits
    // of N and of 1/P hold it within 0.2 %, well inside the 2.3 % of three
    // signed powers of two, each the nearest to what the terms before left.
    // A term 2^p shifts a value in 1/16 steps by p - 3 into 2^-16 units.

    function automatic int nearest_power(input logic [19:0] value);
        int top;
        top = -1;
        for (int bit_index = 0; bit_index < 20; bit_index++)
            if (value[bit_index])
                top = bit_index;
        if (top > 0 && value[top-1])
            top = top + 1;
        return top;
    endfunction

    function automatic logic [5:0] term_of(input logic signed [20:0] residual);
        logic [19:0] magnitude;
        int          power;
        magnitude = 20'(residual < 0 ? -residual : residual);
        power     = nearest_power(magnitude);
        if (power < 3)
            return '0;
        return {1'b1, residual < 0, 4'(power - 3)};
    endfunction

    function automatic logic signed [20:0] value_of(input logic [5:0] term);
        logic signed [20:0] value;
        value = $signed(21'(1) << (5'(term[3:0]) + 5'd3));
        if (!term[5])
            return '0;
        return term[4] ? -value : value;
    endfunction

    function automatic logic signed [26:0] applied(input logic [5:0] term, input logic [11:0] value);
        logic signed [26:0] shifted;
        shifted = $signed({15'b0, value}) <<< term[3:0];
        if (!term[5])
            return '0;
        return term[4] ? -shifted : shifted;
    endfunction

    logic [23:0]        gain_n;
    logic [19:0]        gain_alpha, gain;
    logic [5:0]         term_1, term_2, term_3;
    logic signed [20:0] residual_1, residual_2;

    always_comb begin
        gain_n     = n_q[15:4] * reciprocal_q[15:4];
        gain_alpha = gain_n[23:12] * alpha_q;
        gain       = (gain_alpha[19:18] != 2'b0) ? 20'h3FFFF : {2'b0, gain_alpha[17:0]};
        term_1     = term_of($signed({1'b0, gain}));
        residual_1 = $signed({1'b0, gain}) - value_of(term_1);
        term_2     = term_of(residual_1);
        residual_2 = residual_1 - value_of(term_2);
        term_3     = term_of(residual_2);
    end

    // ------------------------------------------------------------------------
    //  Reference constants
    // ------------------------------------------------------------------------

    logic [31:0] fraction_product;
    logic [26:0] advance_next, period_wide, six_advance_mod;
    logic [29:0] six_advance;
    logic [2:0]  six_wraps;

    always_comb begin
        fraction_product = fraction_q * period_q;                 // steps, 24 fraction bits
        advance_next     = fraction_product[30:4];
        period_wide      = {period_q[14:0], 12'b0};
        six_advance      = 30'(advance_next) * 30'd6;
        six_wraps        = '0;
        six_advance_mod  = six_advance[26:0];
        for (int k = 5; k >= 1; k--)
            if (six_advance >= 30'(period_wide) * 30'(k) && six_wraps == 3'd0) begin
                six_wraps       = 3'(k);
                six_advance_mod = 27'(six_advance - 30'(period_wide) * 30'(k));
            end
    end

    logic [89:0] bounds_next;
    always_comb begin
        for (int m = 0; m < 6; m++)
            bounds_next[15*m +: 15] = 15'($signed(16'(m - 2)) * $signed({4'b0, period_q[15:4]})
                                          - $signed({4'b0, advance_next[26:16]}));
    end

    // ------------------------------------------------------------------------
    //  Commit
    // ------------------------------------------------------------------------
    // A period update delays a commit but moves the gear's gain by a
    // fraction of a percent, so a handoff waits only for the commit of the
    // gear's own alpha and N and of the present FCW. The flag is registered,
    // so it answers for the gear requested a cycle before (sequencer.sv).

    // ------------------------------------------------------------------------
    //  Registers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            period_used     <= '0;
            reciprocal_used <= '0;
            terms         <= '0;
            gain_period   <= '0;
            advance       <= '0;
            retreat       <= '0;
            restart_back  <= '0;
            restart_forward <= '0;
            restart_wraps <= '0;
            check_bounds  <= '0;
            alpha_used    <= '0;
            n_used        <= '0;
            fraction_used <= '0;
            ready         <= 1'b0;
        end else begin
            ready <= alpha_used == alpha_in && n_used == n_in && fraction_used == fcw_fraction
                     && n_used != '0;
            if (settle == 4'(SETTLE)) begin
                alpha_used    <= alpha_q;
                n_used        <= n_q;
                fraction_used <= fraction_q;
                period_used     <= period_q;
                reciprocal_used <= reciprocal_q;
                terms         <= {term_3, term_2, term_1};
                gain_period   <= applied(term_1, period_q[15:4]) + applied(term_2, period_q[15:4])
                               + applied(term_3, period_q[15:4]);
                advance       <= advance_next;
                retreat       <= period_wide - advance_next;
                restart_back  <= 28'(-{1'b0, six_advance_mod});
                restart_forward <= {1'b0, period_wide} - {1'b0, six_advance_mod};
                restart_wraps <= six_wraps;
                check_bounds  <= bounds_next;
            end
        end
    end

endmodule
