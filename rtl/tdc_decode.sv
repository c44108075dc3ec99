// ============================================================================
//  tdc_decode.sv          TDC row encoders, merge and period average
// ============================================================================

module tdc_decode #(
    parameter int          STEPS         = 88,
    parameter logic [15:0] NOMINAL_HALF  = 16'd7529,   // 29.4 steps, 2.0 GHz at 8.5 ps
    parameter int          AVERAGE_SHIFT = 4,
    parameter logic [15:0] MOVE_LIMIT    = 16'd32      // 1/8 step
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [STEPS-1:0] q,             // q[k] = CKV at the TDC's level k
    input  logic [5:0]       count_rise,
    input  logic [5:0]       count_fall,
    output logic [6:0]       rise,          // stage 1, first rising edge, STEPS if none
    output logic [5:0]       count_rise_1,  // stage 1 copies of the captures
    output logic [5:0]       count_fall_1,
    output logic [15:0]      period,        // steps, 8 fraction bits
    output logic [15:0]      reciprocal,    // 2^21 / period in steps
    output logic             period_moved   // period and reciprocal changed
);

    localparam int ROWS  = 4;
    localparam int WIDTH = STEPS / ROWS;    // levels seen by one CKV row

    // ------------------------------------------------------------------------
    //  Capture
    // ------------------------------------------------------------------------
    // The loop clock is the falling CKR edge, half a reference period after
    // FREF, where the TDC code and both count captures are stable.

    logic [STEPS-1:0] q_c;
    logic [5:0]       count_rise_c, count_fall_c;

    always_ff @(posedge clk) begin
        q_c          <= q;
        count_rise_c <= count_rise;
        count_fall_c <= count_fall;
    end

    // ------------------------------------------------------------------------
    //  Row encoders
    // ------------------------------------------------------------------------
    // The code is read as four rows, row r holding levels r, r + 4, r + 8
    // and so on. Each row finds its own edges, and the merge adds the four
    // row indices: an edge at level e has ceil((e - r) / 4) samples of row r
    // before it, and these add up to e. A row that misses an edge counts all
    // its samples, so an edge beyond the code adds up to STEPS.

    function automatic logic [4:0] first_set(input logic [WIDTH-1:0] vector);
        logic [4:0] index;
        index = 5'(WIDTH);
        for (int m = WIDTH - 1; m >= 0; m--)
            if (vector[m])
                index = 5'(m);
        return index;
    endfunction

    function automatic logic [WIDTH-1:0] above_first(input logic [WIDTH-1:0] vector);
        logic [WIDTH-1:0] span;
        span = vector;
        for (int distance = 1; distance < WIDTH; distance = distance * 2)
            span = span | (span << distance);
        return span << 1;
    endfunction

    logic [ROWS-1:0][4:0] row_rise, row_fall, row_fall_after, row_rise_after;

    always_comb begin
        for (int r = 0; r < ROWS; r++) begin
            logic [WIDTH-1:0] sample, previous, rises, falls;
            for (int m = 0; m < WIDTH; m++)
                sample[m] = q_c[ROWS * m + r];
            // level 0 stands before the first sample of every row
            previous = {sample[WIDTH-2:0], q_c[0]};
            rises  = sample & ~previous;
            falls  = ~sample & previous;
            row_rise[r]       = first_set(rises);
            row_fall[r]       = first_set(falls);
            row_fall_after[r] = first_set(falls & above_first(rises));
            row_rise_after[r] = first_set(rises & above_first(falls));
        end
    end

    function automatic logic [6:0] merge(input logic [ROWS-1:0][4:0] index);
        return 7'(index[0]) + 7'(index[1]) + 7'(index[2]) + 7'(index[3]);
    endfunction

    // The first rising edge is merged in the same clock, the edges for the
    // period a clock later.
    logic [ROWS-1:0][4:0] fall_rows, fall_after_rows, rise_after_rows;
    logic [6:0]           rise_2, fall, fall_after, rise_after;

    always_ff @(posedge clk) begin
        rise            <= merge(row_rise);
        fall_rows       <= row_fall;
        fall_after_rows <= row_fall_after;
        rise_after_rows <= row_rise_after;
        count_rise_1    <= count_rise_c;
        count_fall_1    <= count_fall_c;
        rise_2          <= rise;
        fall            <= merge(fall_rows);
        fall_after      <= merge(fall_after_rows);
        rise_after      <= merge(rise_after_rows);
    end

    // ------------------------------------------------------------------------
    //  High and low times
    // ------------------------------------------------------------------------

    logic [6:0] high_steps, low_steps;
    logic       high_seen, low_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            high_steps <= '0;
            low_steps  <= '0;
            high_seen  <= 1'b0;
            low_seen   <= 1'b0;
        end else begin
            high_steps <= fall_after - rise_2;
            low_steps  <= rise_after - fall;
            high_seen  <= fall_after < 7'(STEPS);
            low_seen   <= rise_after < 7'(STEPS);
        end
    end

    // ------------------------------------------------------------------------
    //  Averages
    // ------------------------------------------------------------------------
    // First-order averages of the high and low times, each within half to
    // twice its present value. The period is their sum.

    localparam logic [15:0] SHARE_RESET = 16'h8000;
    localparam logic [15:0] RECIP_RESET = 16'((64'd1 << 29) / (2 * NOMINAL_HALF));

    logic [15:0] high_average, low_average;
    logic [15:0] share;                 // high time over period, 16 fraction bits

    function automatic logic plausible(input logic [6:0] steps, input logic [15:0] average);
        logic [15:0] scaled;
        scaled = {1'b0, steps, 8'b0};
        return (scaled >= (average >> 1)) && (scaled <= {average[14:0], 1'b0});
    endfunction

    function automatic logic [15:0] average_step(input logic [15:0] average, input logic [6:0] steps);
        logic signed [17:0] difference;
        difference = $signed({2'b0, steps, 8'b0}) - $signed({2'b0, average});
        return 16'($signed({2'b0, average}) + (difference >>> AVERAGE_SHIFT));
    endfunction

    logic high_use, low_use;
    assign high_use = high_seen & plausible(high_steps, high_average);
    assign low_use  = low_seen  & plausible(low_steps,  low_average);

    // ------------------------------------------------------------------------
    //  Sequential divider
    // ------------------------------------------------------------------------
    // One quotient bit a cycle, quotient = (numerator << 16) / denominator.
    // It runs only when an average has moved by MOVE_LIMIT since it was last
    // used. While both times have been seen in the last 16 words it measures
    // the share of the high time, while only one has, it rebuilds the other
    // from the share, and once the period has moved it refreshes the
    // reciprocal.

    localparam logic [1:0] OP_SHARE     = 2'd0;
    localparam logic [1:0] OP_FROM_HIGH = 2'd1;
    localparam logic [1:0] OP_FROM_LOW  = 2'd2;
    localparam logic [1:0] OP_RECIP     = 2'd3;

    logic [1:0]  operation;
    logic        busy, recip_next;
    logic [4:0]  bit_count;
    logic [17:0] remainder;
    logic [16:0] denominator;
    logic [19:0] dividend_low;
    logic [19:0] quotient;
    logic [15:0] kept_half;
    logic [15:0] used_high, used_low;
    logic [4:0]  high_age, low_age;     // words since each time was last seen, to 16
    logic        high_fresh, low_fresh;

    assign high_fresh = high_age < 5'd16;
    assign low_fresh  = low_age < 5'd16;

    logic [16:0] period_now;
    assign period_now = {1'b0, high_average} + {1'b0, low_average};

    // The difference is compared with both signed limits, which are
    // constants, so that no negation follows the subtraction.
    function automatic logic beyond(input logic signed [18:0] difference);
        return difference >= $signed({3'b0, MOVE_LIMIT}) || difference <= -$signed({3'b0, MOVE_LIMIT});
    endfunction

    // the period's difference as one three-operand sum
    logic signed [18:0] period_difference;
    assign period_difference = $signed({3'b0, high_average}) + $signed({3'b0, low_average})
                             - $signed({3'b0, period});

    // The moves are registered, so a start waits a clock, and the clock after
    // a stored result, whose moves were taken before it, starts nothing.
    logic high_moved, low_moved, period_move, store_1;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            high_moved  <= 1'b0;
            low_moved   <= 1'b0;
            period_move <= 1'b0;
        end else begin
            high_moved  <= beyond($signed({3'b0, high_average}) - $signed({3'b0, used_high}));
            low_moved   <= beyond($signed({3'b0, low_average}) - $signed({3'b0, used_low}));
            period_move <= beyond(period_difference);
        end
    end

    logic [17:0] trial;
    logic        store;                 // the quotient is complete and stored in this clock
    logic [19:0] quotient_next;
    assign trial         = {remainder[16:0], dividend_low[19]};
    assign quotient_next = {quotient[18:0], trial >= {1'b0, denominator}};

    // rebuilt time, at least 4 steps
    logic [16:0] rebuilt_difference, rebuilt_other;
    assign rebuilt_difference = quotient[16:0] - {1'b0, kept_half};
    assign rebuilt_other = (quotient[19:17] != 3'b0 || rebuilt_difference[16]
                            || rebuilt_difference[15:0] < 16'd1024) ? 17'd1024 : rebuilt_difference;

    // next operation when idle
    logic       start_op;
    logic [1:0] next_op;
    always_comb begin
        start_op = 1'b0;
        next_op  = OP_RECIP;
        if (recip_next) begin
            start_op = period_move;
            next_op  = OP_RECIP;
        end else if (high_fresh && low_fresh && (high_moved || low_moved)) begin
            start_op = 1'b1;
            next_op  = OP_SHARE;
        end else if (high_fresh && !low_fresh && high_moved) begin
            start_op = 1'b1;
            next_op  = OP_FROM_HIGH;
        end else if (low_fresh && !high_fresh && low_moved) begin
            start_op = 1'b1;
            next_op  = OP_FROM_LOW;
        end else begin
            start_op = period_move;
            next_op  = OP_RECIP;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            high_average <= NOMINAL_HALF;
            low_average  <= NOMINAL_HALF;
            share        <= SHARE_RESET;
            period       <= 16'(2 * NOMINAL_HALF);
            reciprocal   <= RECIP_RESET;
            period_moved <= 1'b0;
            operation    <= OP_RECIP;
            busy         <= 1'b0;
            store        <= 1'b0;
            store_1      <= 1'b0;
            recip_next   <= 1'b0;
            bit_count    <= '0;
            remainder    <= '0;
            denominator  <= '0;
            dividend_low <= '0;
            quotient     <= '0;
            kept_half    <= '0;
            used_high    <= NOMINAL_HALF;
            used_low     <= NOMINAL_HALF;
            high_age     <= 5'd16;
            low_age      <= 5'd16;
        end else begin
            period_moved <= 1'b0;

            if (high_use)
                high_average <= average_step(high_average, high_steps);
            if (low_use)
                low_average <= average_step(low_average, low_steps);

            if (high_use)
                high_age <= '0;
            else if (high_age != 5'd16)
                high_age <= high_age + 5'd1;
            if (low_use)
                low_age <= '0;
            else if (low_age != 5'd16)
                low_age <= low_age + 5'd1;

            // the stored result, a clock after its last quotient bit
            store   <= 1'b0;
            store_1 <= store;
            if (store) begin
                case (operation)
                    OP_SHARE:     share <= (quotient[19:16] != 4'b0) ? 16'hFFFF : quotient[15:0];
                    OP_FROM_HIGH: low_average  <= rebuilt_other[15:0];
                    OP_FROM_LOW:  high_average <= rebuilt_other[15:0];
                    default: begin
                        reciprocal   <= (quotient[19:16] != 4'b0) ? 16'hFFFF : quotient[15:0];
                        period       <= kept_half;
                        period_moved <= 1'b1;
                    end
                endcase
                recip_next <= (operation != OP_RECIP);

            end else if (!busy && !store_1) begin
                if (start_op) begin
                    busy      <= 1'b1;
                    operation <= next_op;
                    bit_count <= 5'd19;
                    quotient  <= '0;
                    case (next_op)
                        OP_SHARE: begin
                            remainder    <= 18'(high_average >> 4);
                            dividend_low <= {high_average[3:0], 16'b0};
                            denominator  <= period_now;
                        end
                        OP_FROM_HIGH: begin
                            remainder    <= 18'(high_average >> 4);
                            dividend_low <= {high_average[3:0], 16'b0};
                            denominator  <= {1'b0, share};
                            kept_half    <= high_average;
                        end
                        OP_FROM_LOW: begin
                            remainder    <= 18'(low_average >> 4);
                            dividend_low <= {low_average[3:0], 16'b0};
                            denominator  <= 17'h10000 - {1'b0, share};
                            kept_half    <= low_average;
                        end
                        default: begin
                            remainder    <= 18'h00200;             // 2^29 / period
                            dividend_low <= '0;
                            denominator  <= period_now;
                            kept_half    <= period_now[15:0];
                        end
                    endcase
                    if (next_op != OP_RECIP) begin
                        used_high <= high_average;
                        used_low  <= low_average;
                    end
                end
                recip_next <= 1'b0;

            // one quotient bit
            end else if (busy) begin
                remainder    <= (trial >= {1'b0, denominator}) ? trial - {1'b0, denominator} : trial;
                dividend_low <= {dividend_low[18:0], 1'b0};
                quotient     <= quotient_next;
                bit_count    <= bit_count - 5'd1;
                if (bit_count == 5'd0) begin
                    busy  <= 1'b0;
                    store <= 1'b1;
                end
            end
        end
    end

endmodule
