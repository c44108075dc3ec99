// ============================================================================
//  normaliser.sv          Tracking gain in three shift-add terms
// ============================================================================

module normaliser (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic [7:0]             alpha,           // 2^-8
    input  logic [15:0]            n_trk,           // cells per reference frequency, 10.6
    input  logic [15:0]            reciprocal,      // 2^21 / period in steps
    input  logic [15:0]            period,          // steps, 8 fraction bits
    input  logic [15:0]            fcw_fraction,
    output logic [17:0]            terms,           // three gain terms
    output logic signed [26:0]     gain_edge,       // G (P + 1/2 step), 2^-16 cells
    output logic signed [26:0]     gain_edge_up,    // the same plus G P
    output logic signed [26:0]     gain_edge_down,  // the same less G P
    output logic [11:0]            fraction_steps,  // frac(FCW) P, 1/16 steps
    output logic                   ready
);

    // a term is {enable, negative, shift[3:0]} and scales a value in 1/16
    // TDC steps to 2^-16 cells by a left shift
    localparam int TERM_BITS = 6;

    // nearest power of two to a positive value, as a bit position, or -1
    function automatic int nearest_power(input logic [23:0] value);
        int top;
        top = -1;
        for (int bit_index = 0; bit_index < 24; bit_index++)
            if (value[bit_index])
                top = bit_index;
        if (top > 0 && value[top-1])
            top = top + 1;
        return top;
    endfunction

    // ------------------------------------------------------------------------
    //  Target gain
    // ------------------------------------------------------------------------
    // G = alpha N / P cells per step, kept as G 2^15 below 8. Twelve bits
    // of N and of 1/P hold it within 0.2 %, well inside the 2.3 % of the
    // three terms. Every stage is a register, so nothing toggles while the
    // inputs stand.

    logic [23:0] gain_a;
    logic [19:0] gain_b;
    logic [19:0] gain_c;

    always_ff @(posedge clk) begin
        gain_a <= n_trk[15:4] * reciprocal[15:4];
        gain_b <= gain_a[23:12] * alpha;
        gain_c <= (gain_b[19:18] != 2'b0) ? 20'h3FFFF : {2'b0, gain_b[17:0]};
    end

    // ------------------------------------------------------------------------
    //  Three terms, nearest power of two of the residual each time
    // ------------------------------------------------------------------------
    // A term 2^p of G 2^15 shifts a value in 1/16 steps by p - 3 into
    // 2^-16 cells. Terms below 2^3 are dropped.

    function automatic logic [TERM_BITS-1:0] term_of(input logic signed [21:0] residual);
        logic [23:0] magnitude;
        int          power;
        magnitude = 24'(residual < 0 ? -residual : residual);
        power     = nearest_power(magnitude);
        if (power < 3)
            return '0;
        return {1'b1, residual < 0, 4'(power - 3)};
    endfunction

    function automatic logic signed [21:0] value_of(input logic [TERM_BITS-1:0] term);
        logic signed [21:0] value;
        value = $signed(22'(1) << (5'(term[3:0]) + 5'd3));
        if (!term[5])
            return '0;
        return term[4] ? -value : value;
    endfunction

    logic signed [21:0]   residual_1, residual_2;
    logic [TERM_BITS-1:0] term_1, term_2, term_3, term_1b, term_1c, term_2c;

    always_ff @(posedge clk) begin
        term_1     <= term_of($signed({2'b0, gain_c}));
        residual_1 <= $signed({2'b0, gain_c}) - value_of(term_of($signed({2'b0, gain_c})));
        term_1b    <= term_1;
        term_2     <= term_of(residual_1);
        residual_2 <= residual_1 - value_of(term_of(residual_1));
        term_1c    <= term_1b;
        term_2c    <= term_2;
        term_3     <= term_of(residual_2);
    end

    // ------------------------------------------------------------------------
    //  Edge constants
    // ------------------------------------------------------------------------

    // a term added to a sum, as operand and carry
    function automatic logic [27:0] term_operand(input logic [TERM_BITS-1:0] term, input logic [11:0] value);
        logic [27:0] shifted;
        shifted = {16'b0, value} << term[3:0];
        if (!term[5])
            return '0;
        return term[4] ? ~shifted : shifted;
    endfunction

    function automatic logic [27:0] term_carry(input logic [TERM_BITS-1:0] term);
        return {27'b0, term[5] & term[4]};
    endfunction

    logic [17:0]        terms_c, terms_d;
    logic [11:0]        period_steps, period_half;
    logic [27:0]        carries;
    logic signed [27:0] edge_full, edge_period;
    assign terms_c      = {term_3, term_2c, term_1c};
    assign period_steps = period[15:4];
    assign period_half  = period[15:4] + 12'd8;
    assign carries      = term_carry(term_1c) + term_carry(term_2c) + term_carry(term_3);

    always_ff @(posedge clk) begin
        terms_d     <= terms_c;
        edge_full   <= term_operand(term_1c, period_half) + term_operand(term_2c, period_half)
                     + term_operand(term_3, period_half) + carries;
        edge_period <= term_operand(term_1c, period_steps) + term_operand(term_2c, period_steps)
                     + term_operand(term_3, period_steps) + carries;
    end

    // frac(FCW) P needs only to hold the count check's one-period bound
    logic [15:0] fraction_product;
    assign fraction_product = fcw_fraction[15:8] * period[15:8];

    logic [3:0] settle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            terms          <= '0;
            gain_edge      <= '0;
            gain_edge_up   <= '0;
            gain_edge_down <= '0;
            fraction_steps <= '0;
            settle         <= '0;
            ready          <= 1'b0;
        end else begin
            terms          <= terms_d;
            gain_edge      <= 27'(edge_full);
            gain_edge_up   <= 27'(edge_full + edge_period);
            gain_edge_down <= 27'(edge_full - edge_period);
            fraction_steps <= {fraction_product[15:4]};
            if (settle != 4'd9)
                settle <= settle + 4'd1;
            ready <= settle == 4'd9;
        end
    end

endmodule
