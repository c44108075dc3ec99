// ============================================================================
//  tdc_decode.sv          TDC edge search and period normalisation
// ============================================================================

module tdc_decode #(
    parameter int STEPS         = 88,   // TDC levels
    parameter int NOMINAL_HALF  = 29,   // half period in steps before any average
    parameter int AVERAGE_SHIFT = 4     // first-order average, weight 2^-4
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [STEPS-1:0] q,          // captured code, q[k] = CKV at t0 + k*D
    input  logic             captured,   // q was captured on the last falling edge
    output logic [1:0]       quadrant,   // of the first rising edge, for the count choice
    output logic             edges_ok,   // registered, a rising and a falling edge were found
    output logic [16:0]      eps,        // registered edge over the period, 1.16
    output logic [16:0]      period      // averaged period, steps with 8 fraction bits
);

    localparam int TREE  = 128;
    localparam int LEVELS = 7;

    // ------------------------------------------------------------------------
    //  Edge search
    // ------------------------------------------------------------------------

    // lowest set bit, log-depth tree
    function automatic logic [LEVELS:0] first_set(input logic [TREE-1:0] vector);
        logic [TREE-1:0]   found;
        logic [LEVELS-1:0] index [TREE];
        for (int k = 0; k < TREE; k++) begin
            found[k] = vector[k];
            index[k] = '0;
        end
        for (int level = 1; level <= LEVELS; level++) begin
            for (int node = 0; node < (TREE >> level); node++) begin
                if (found[2*node]) begin
                    index[node] = index[2*node];
                end else begin
                    index[node] = index[2*node+1] | LEVELS'(1 << (level - 1));
                end
                found[node] = found[2*node] | found[2*node+1];
            end
        end
        return {found[0], index[0]};
    endfunction

    // bubble filter
    // A five-level majority removes up to two bubbles that the Vernier's
    // latches leave near an edge, and moves a clean edge by no level.
    logic [STEPS-1:0] clean;
    logic [STEPS+3:0] padded;
    assign padded = {{2{q[STEPS-1]}}, q, {2{q[0]}}};
    always_comb begin
        for (int k = 0; k < STEPS; k++)
            clean[k] = (3'(padded[k]) + 3'(padded[k+1]) + 3'(padded[k+2])
                        + 3'(padded[k+3]) + 3'(padded[k+4])) >= 3'd3;
    end

    // transitions, bit k marks an edge between levels k-1 and k
    logic [TREE-1:0] rises, falls;
    always_comb begin
        rises = '0;
        falls = '0;
        for (int k = 1; k < STEPS; k++) begin
            rises[k] = ~clean[k-1] &  clean[k];
            falls[k] =  clean[k-1] & ~clean[k];
        end
    end

    // edges of the other kind after the first edge of each kind
    // prefix OR in log depth
    function automatic logic [TREE-1:0] any_below(input logic [TREE-1:0] vector);
        logic [TREE-1:0] span;
        span = vector;
        for (int distance = 1; distance < TREE; distance = distance * 2)
            span = span | (span << distance);
        return span << 1;
    endfunction

    logic [TREE-1:0] after_rise, after_fall;
    assign after_rise = any_below(rises);
    assign after_fall = any_below(falls);

    logic                rise_ok, fall_ok, high_seen, low_seen;
    logic [LEVELS-1:0]   rise, fall, fall_after, rise_after;

    assign {rise_ok, rise}         = first_set(rises);
    assign {fall_ok, fall}         = first_set(falls);
    assign {high_seen, fall_after} = first_set(falls & after_rise);
    assign {low_seen, rise_after}  = first_set(rises & after_fall);

    // high and low times seen in this code
    logic [LEVELS-1:0] high_steps, low_steps;
    assign high_steps = fall_after - rise;
    assign low_steps  = rise_after - fall;

    // ------------------------------------------------------------------------
    //  High and low time averages
    // ------------------------------------------------------------------------

    localparam logic [15:0] HALF_RESET   = 16'(NOMINAL_HALF * 256);
    localparam logic [15:0] SHARE_RESET  = 16'h8000;
    localparam logic [19:0] RECIP_RESET  = 20'((64'd1 << 32) / (2 * NOMINAL_HALF * 256));

    logic [15:0] high_avg, low_avg;     // steps, 8 fraction bits
    logic [15:0] share;                 // high time over period, 16 fraction bits
    logic [19:0] recip;                 // 2^32 / period

    assign period = {1'b0, high_avg} + {1'b0, low_avg};

    // plausibility window, half to twice the current average
    function automatic logic plausible(input logic [LEVELS-1:0] steps, input logic [15:0] average);
        logic [15:0] scaled;
        scaled = {1'b0, steps, 8'b0};
        return (scaled >= (average >> 1)) && (scaled <= {average[14:0], 1'b0});
    endfunction

    // The times are registered first and averaged one cycle later, which
    // keeps the averages off the half-cycle path of the edge search.
    logic [LEVELS-1:0] high_q, low_q;
    logic              high_seen_q, low_seen_q;

    logic high_use, low_use;
    assign high_use = high_seen_q & plausible(high_q, high_avg);
    assign low_use  = low_seen_q  & plausible(low_q,  low_avg);

    function automatic logic [15:0] average_step(input logic [15:0] average, input logic [LEVELS-1:0] steps);
        logic signed [17:0] difference;
        difference = $signed({2'b0, steps, 8'b0}) - $signed({2'b0, average});
        return 16'($signed({2'b0, average}) + (difference >>> AVERAGE_SHIFT));
    endfunction

    // ------------------------------------------------------------------------
    //  Sequential divider
    // ------------------------------------------------------------------------
    // One quotient bit a cycle, q = (numerator << 16) / denominator with a
    // 20-bit quotient. It alternates between a duty-cycle operation and the
    // reciprocal of the period, so the reciprocal is refreshed every 42 cycles.
    // While both times are visible the duty operation measures the share of
    // the high time. While only one time is visible it rebuilds the period
    // from that time and the last share, so the period follows temperature.

    typedef enum logic [1:0] {
        OP_SHARE     = 2'd0,
        OP_FROM_HIGH = 2'd1,
        OP_FROM_LOW  = 2'd2,
        OP_RECIP     = 2'd3
    } operation_t;

    operation_t        operation;
    logic              busy;
    logic [4:0]        bit_count;
    logic [17:0]       remainder;
    logic [16:0]       denominator;
    logic [19:0]       dividend_low;
    logic [19:0]       quotient;
    logic [15:0]       kept_half;       // the measured time the operation started from
    logic              saw_both, saw_high, saw_low;

    logic [17:0] trial;
    assign trial = {remainder[16:0], dividend_low[19]};

    logic        finish;
    assign finish = busy && (bit_count == 5'd0);

    logic [19:0] quotient_next;
    assign quotient_next = {quotient[18:0], trial >= {1'b0, denominator}};

    // rebuilt time, at least 4 steps
    logic [16:0] rebuilt_difference, rebuilt_other;
    assign rebuilt_difference = quotient_next[16:0] - {1'b0, kept_half};
    assign rebuilt_other = (quotient_next[19:17] != 3'b0 || rebuilt_difference[16]
                            || rebuilt_difference[15:0] < 16'd1024) ? 17'd1024 : rebuilt_difference;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            high_q       <= '0;
            low_q        <= '0;
            high_seen_q  <= 1'b0;
            low_seen_q   <= 1'b0;
            high_avg     <= HALF_RESET;
            low_avg      <= HALF_RESET;
            share        <= SHARE_RESET;
            recip        <= RECIP_RESET;
            operation    <= OP_RECIP;
            busy         <= 1'b0;
            bit_count    <= '0;
            remainder    <= '0;
            denominator  <= '0;
            dividend_low <= '0;
            quotient     <= '0;
            kept_half    <= '0;
            saw_both     <= 1'b0;
            saw_high     <= 1'b0;
            saw_low      <= 1'b0;
        end else begin

            // averages
            high_q      <= high_steps;
            low_q       <= low_steps;
            high_seen_q <= captured & rise_ok & high_seen;
            low_seen_q  <= captured & fall_ok & low_seen;
            if (high_use)
                high_avg <= average_step(high_avg, high_q);
            if (low_use)
                low_avg <= average_step(low_avg, low_q);

            // visibility since the last duty operation
            if (high_use || low_use) begin
                saw_both <= saw_both | (high_use & low_use);
                saw_high <= saw_high | (high_use & ~low_use);
                saw_low  <= saw_low  | (low_use & ~high_use);
            end

            // start the next operation
            if (!busy) begin
                busy      <= 1'b1;
                bit_count <= 5'd19;
                quotient  <= '0;
                if (operation == OP_RECIP) begin
                    saw_both <= 1'b0;
                    saw_high <= 1'b0;
                    saw_low  <= 1'b0;
                    if (saw_both || !(saw_high || saw_low)) begin
                        operation    <= OP_SHARE;
                        remainder    <= 18'(high_avg >> 4);
                        dividend_low <= {high_avg[3:0], 16'b0};
                        denominator  <= period;
                    end else if (saw_high) begin
                        operation    <= OP_FROM_HIGH;
                        remainder    <= 18'(high_avg >> 4);
                        dividend_low <= {high_avg[3:0], 16'b0};
                        denominator  <= {1'b0, share};
                        kept_half    <= high_avg;
                    end else begin
                        operation    <= OP_FROM_LOW;
                        remainder    <= 18'(low_avg >> 4);
                        dividend_low <= {low_avg[3:0], 16'b0};
                        denominator  <= 17'h10000 - {1'b0, share};
                        kept_half    <= low_avg;
                    end
                end else begin
                    operation    <= OP_RECIP;
                    remainder    <= 18'h01000;              // 2^16 >> 4
                    dividend_low <= '0;
                    denominator  <= period;
                end

            // one quotient bit
            end else begin
                remainder    <= (trial >= {1'b0, denominator}) ? trial - {1'b0, denominator} : trial;
                dividend_low <= {dividend_low[18:0], 1'b0};
                quotient     <= quotient_next;
                bit_count    <= bit_count - 5'd1;
                if (finish) begin
                    busy <= 1'b0;
                    case (operation)
                        OP_SHARE:     share <= (quotient_next[19:16] != 4'b0) ? 16'hFFFF : quotient_next[15:0];
                        OP_FROM_HIGH: low_avg  <= rebuilt_other[15:0];
                        OP_FROM_LOW:  high_avg <= rebuilt_other[15:0];
                        OP_RECIP:     recip <= quotient_next;
                    endcase
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    //  Quadrant and fraction of a period
    // ------------------------------------------------------------------------
    // The quadrant picks the count capture. The retimer decides 0.29 (tt) to
    // 0.38 (ss) of a period after the TDC's zero, so the falling-edge capture
    // serves below half a period and the rising-edge capture above it, each
    // at least 0.1 period from the point where its word steps.

    logic [7:0]  rise_half_steps;       // the edge lies between levels rise-1 and rise
    logic [15:0] rise_scaled;
    logic [16:0] half;
    logic [7:0]  rise_q;
    logic        edges_ok_q;

    assign rise_half_steps = {rise, 1'b0} - 8'd1;
    assign rise_scaled     = {rise_half_steps, 8'b0};
    assign quadrant        = ({1'b0, rise_scaled} < half) ? 2'b00 : 2'b01;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            half       <= 17'(2 * NOMINAL_HALF * 256);
            rise_q     <= '0;
            edges_ok_q <= 1'b0;
        end else begin
            half <= period;
            if (captured) begin
                rise_q     <= rise_half_steps;
                edges_ok_q <= rise_ok & fall_ok;
            end
        end
    end

    assign edges_ok = edges_ok_q;

    // An average a little short can put the edge past one period. That is
    // kept, since the count choice already placed the edge near the next one.
    logic [27:0] product;
    assign product = rise_q * recip;
    assign eps     = (product[27:26] != 2'b0) ? 17'h1FFFF : product[25:9];

endmodule
