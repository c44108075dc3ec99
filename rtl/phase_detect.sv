// ============================================================================
//  phase_detect.sv        Reference edge, count check and phase error
// ============================================================================

module phase_detect #(
    parameter int STEPS = 88
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [20:0]        fcw,             // 5.16
    input  logic [15:0]        period,          // steps, 8 fraction bits
    input  logic [15:0]        reciprocal,      // 2^21 / period in steps

    // constants from the normaliser
    input  logic [26:0]        advance,         // frac(FCW) P, steps with 20 fraction bits
    input  logic [26:0]        retreat,         // P - frac(FCW) P
    input  logic [27:0]        restart_back,    // -(6 frac(FCW) P modulo P), the same units
    input  logic [27:0]        restart_forward, // P less that
    input  logic [2:0]         restart_wraps,   // the periods taken off it
    input  logic [89:0]        check_bounds,    // m P - frac(FCW) P for m = -2 to 3, 1/16 steps, 15 bits each
    input  logic [17:0]        terms,           // proportional gain of the gear
    input  logic signed [26:0] gain_period,     // G P, 2^-16 cells or codes

    // stage 1 word
    input  logic [6:0]         rise,
    input  logic [5:0]         count_rise,
    input  logic [5:0]         count_fall,

    // sequencer and watchdog
    input  logic [2:0]         mode_now,
    input  logic [2:0]         mode_next,
    input  logic               handoff_pending,
    input  logic               handoff_waiting, // a handoff waits for the normaliser
    input  logic               gap,             // the watchdog saw the reference stop
    output logic               restart_taken,

    // reference edge times the gain, at capture
    output logic signed [26:0] edge_gain,       // G (edge + 1/2 step)
    output logic signed [26:0] edge_gain_other, // the same for the edge one period away
    // stage 1
    output logic [11:0]        wrap_s1,         // rise beyond it belongs to the other edge
    output logic               wrap_up_s1,
    // stage 2
    output logic signed [6:0]  whole_s2,        // reference count less the word's count
    // stage 3 tags
    output logic [2:0]         mode_s3,
    output logic               restart_s3,
    output logic [2:0]         index_s3,        // 0 restart, 1 to 5 stale, 7 otherwise
    output logic               valid_s3,
    output logic               handoff_s3,
    output logic               check_fail_s3,
    // stage 5
    output logic signed [21:0] phe_s5,          // 6.16 periods
    output logic [15:0]        phase_error_s5,  // 6.10 periods, zero unless valid
    output logic [2:0]         mode_s5,
    output logic               valid_s5,
    output logic               handoff_s5,
    output logic               check_fail_s5
);

    // word modes
    localparam logic [2:0] MODE_IDLE   = 3'd0;
    localparam logic [2:0] MODE_PVT    = 3'd1;
    localparam logic [2:0] MODE_ACQ    = 3'd2;
    localparam logic [2:0] MODE_CAL    = 3'd3;
    localparam logic [2:0] MODE_TRK    = 3'd4;
    localparam logic [2:0] MODE_MANUAL = 3'd5;

    localparam int TERM_BITS = 6;

    // ------------------------------------------------------------------------
    //  Reference edge
    // ------------------------------------------------------------------------
    // The reference phase is kept as the count of its next oscillator edge
    // and that edge's distance after FREF in TDC steps, two words ahead of
    // the capture. Each word the edge moves frac(FCW) P steps earlier, and
    // when it passes FREF it moves one period on and the count one more. A
    // restart sets it from the restart word's own rise, six words on, so the
    // five words between are stale.

    logic [26:0] reference_edge;        // steps, 20 fraction bits
    logic [5:0]  reference_count;
    logic [26:0] period_wide, stepped;
    logic        passes;

    assign period_wide = {period[14:0], 12'b0};         // steps with 20 fraction bits

    reference_step u_step (
        .reference_edge (reference_edge),
        .advance        (advance),
        .retreat        (retreat),
        .stepped        (stepped),
        .passes         (passes)
    );

    // Both next counts are formed beside the edge compare, which then only
    // selects one, to keep the count off the end of the compare's carry.
    logic [5:0] count_stay, count_pass;
    assign count_stay = reference_count + {1'b0, fcw[20:16]};
    assign count_pass = reference_count + {1'b0, fcw[20:16]} + 6'd1;

    // restart word, its rise less six advances and its count
    logic        restart_load;
    logic [27:0] restart_start, restart_later;
    logic [5:0]  restart_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference_edge  <= '0;
            reference_count <= '0;
        end else if (restart_load) begin
            if (restart_start[27] || restart_start == '0) begin
                reference_edge  <= restart_later[26:0];
                reference_count <= restart_count + 6'(6 * fcw[20:16]) + 6'(restart_wraps) + 6'd1;
            end else begin
                reference_edge  <= restart_start[26:0];
                reference_count <= restart_count + 6'(6 * fcw[20:16]) + 6'(restart_wraps);
            end
        end else begin
            reference_edge  <= stepped;
            reference_count <= passes ? count_pass : count_stay;
        end
    end

    // ------------------------------------------------------------------------
    //  Reference edge times the gain
    // ------------------------------------------------------------------------
    // A positive gain term adds its shifted value, a negative one its
    // inverted value and a carry. The product is registered in carry-save
    // form, and the next clock adds it up, for each candidate edge.

    function automatic logic [27:0] term_operand(input logic [TERM_BITS-1:0] term, input logic [11:0] value);
        logic [27:0] shifted;
        shifted = {16'b0, value} << term[3:0];
        if (!term[5])
            return '0;
        return term[4] ? ~shifted : shifted;
    endfunction

    function automatic logic [1:0] term_carries(input logic [17:0] set);
        return 2'(set[5] & set[4]) + 2'(set[11] & set[10]) + 2'(set[17] & set[16]);
    endfunction

    logic [11:0]        edge_a, wrap_a;
    logic [5:0]         count_a;
    logic               up_a;
    logic [27:0]        edge_sum, edge_carry, sum_a, carry_a;
    logic [11:0]        half_period;

    assign half_period = {1'b0, period[15:5]};

    always_comb begin
        logic [27:0] a, b, c, sum_1, carry_1;
        a = term_operand(terms[5:0],   {1'b0, reference_edge[26:16]} + 12'd8);
        b = term_operand(terms[11:6],  {1'b0, reference_edge[26:16]} + 12'd8);
        c = term_operand(terms[17:12], {1'b0, reference_edge[26:16]} + 12'd8);
        sum_1      = a ^ b ^ c;
        carry_1    = 28'({(a & b) | (a & c) | (b & c), 1'b0});
        edge_sum   = sum_1 ^ carry_1 ^ 28'(term_carries(terms));
        edge_carry = 28'({(sum_1 & carry_1) | (sum_1 & 28'(term_carries(terms))) | (carry_1 & 28'(term_carries(terms))), 1'b0});
    end

    always_ff @(posedge clk) begin
        sum_a   <= edge_sum;
        carry_a <= edge_carry;
        edge_a  <= {1'b0, reference_edge[26:16]};
        count_a <= reference_count;
        up_a    <= {1'b0, reference_edge[26:16]} <= half_period;
        wrap_a  <= ({1'b0, reference_edge[26:16]} <= half_period) ? {1'b0, reference_edge[26:16]} + half_period
                                                                  : {1'b0, reference_edge[26:16]} - half_period;
    end

    // the other candidate, one period later or earlier
    logic [11:0] edge_c, edge_1, wrap_c;
    logic [5:0]  count_c, count_1;
    logic        up_c;

    logic signed [26:0] gain_sum, gain_sum_other;

    gain_sums u_sums (
        .sum_a          (sum_a),
        .carry_a        (carry_a),
        .up_a           (up_a),
        .gain_period    (gain_period),
        .gain_sum       (gain_sum),
        .gain_sum_other (gain_sum_other)
    );

    always_ff @(posedge clk) begin
        edge_gain       <= gain_sum;
        edge_gain_other <= gain_sum_other;
        edge_c          <= edge_a;
        count_c         <= count_a;
        up_c            <= up_a;
        wrap_c          <= wrap_a;
    end

    always_ff @(posedge clk) begin
        edge_1     <= edge_c;
        count_1    <= count_c;
        wrap_s1    <= wrap_c;
        wrap_up_s1 <= up_c;
    end

    // ------------------------------------------------------------------------
    //  Count choice, stage 2
    // ------------------------------------------------------------------------
    // The capture whose CKV edge lies at least a quarter period from FREF is
    // used. Below a quarter period the falling-edge capture has counted the
    // rising edge after FREF, above three quarters it has not, and between
    // them the rising-edge capture is read.

    logic [11:0] quarter, three_quarters;
    always_ff @(posedge clk) begin
        quarter        <= {2'b0, period[15:6]};
        three_quarters <= {2'b0, period[15:6]} + {1'b0, period[15:5]};
    end

    logic [11:0] rise_time;             // 1/16 steps, the edge lies between levels rise - 1 and rise
    logic [5:0]  count_now;
    assign rise_time = {1'b0, rise, 4'b0} - 12'd8;
    assign count_now = (rise_time < quarter)         ? count_fall - 6'd1
                     : (rise_time >= three_quarters) ? count_fall
                     :                                 count_rise;

    logic [5:0]         count_s2;
    logic [11:0]        rise_s2;
    logic signed [13:0] distance_s2;    // rise less the reference edge, 1/16 steps
    logic               edges_s2;

    always_ff @(posedge clk) begin
        count_s2    <= count_now;
        rise_s2     <= rise_time;
        whole_s2    <= 7'($signed(count_1 - count_now));
        distance_s2 <= $signed({2'b0, rise_time}) - $signed({2'b0, edge_1});
        edges_s2    <= rise < 7'(STEPS);
    end

    // ------------------------------------------------------------------------
    //  Count-step check, stage 3
    // ------------------------------------------------------------------------
    // The variable phase must advance by the FCW within one period (five in
    // the PVT gear). With a the count step less the FCW's integer, that is
    // bound(a - 1) < rise < bound(a + 1), bound(m) = previous rise + m P -
    // frac(FCW) P. The bounds are formed from the word before, so that the
    // check itself only compares. A missed or extra FREF edge fails it.

    logic [5:0]         count_base;
    logic signed [14:0] bound [6];
    logic               previous_ok;
    logic signed [5:0]  count_step;
    logic [5:0]         above;
    logic               narrow_ok, wide_ok, check_ok;

    assign count_step = $signed(count_s2 - count_base);
    always_comb begin
        for (int m = 0; m < 6; m++)
            above[m] = $signed({3'b0, rise_s2}) > bound[m];
        case (count_step)
            -6'sd1:  narrow_ok = above[0] && !above[2];
            6'sd0:   narrow_ok = above[1] && !above[3];
            6'sd1:   narrow_ok = above[2] && !above[4];
            6'sd2:   narrow_ok = above[3] && !above[5];
            default: narrow_ok = 1'b0;
        endcase
    end
    assign wide_ok  = (count_step >= -6'sd5) && (count_step <= 6'sd6);
    assign check_ok = edges_s2 && previous_ok && ((mode_now == MODE_PVT) ? wide_ok : narrow_ok);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_base  <= '0;
            previous_ok <= 1'b0;
            for (int m = 0; m < 6; m++)
                bound[m] <= '0;
        end else begin
            count_base  <= count_s2 + {1'b0, fcw[20:16]};
            previous_ok <= edges_s2;
            for (int m = 0; m < 6; m++)
                bound[m] <= $signed({3'b0, rise_s2}) + $signed(check_bounds[15*m +: 15]);
        end
    end

    // ------------------------------------------------------------------------
    //  Restarts, stage 3
    // ------------------------------------------------------------------------
    // A handoff, a failed check or a gap that the watchdog flagged restarts
    // the reference on the first word with edges, outside the stale words of
    // the last restart. Words from a failed check up to the restart, and
    // words while a handoff waits, are not valid.

    logic       pending, gap_pending;
    logic [2:0] stale_left;
    logic       active, restart_now, need;

    assign active        = handoff_pending || mode_now == MODE_PVT || mode_now == MODE_ACQ
                           || mode_now == MODE_CAL || mode_now == MODE_TRK;
    assign need          = pending || gap_pending || handoff_pending || !check_ok;
    assign restart_now   = need && edges_s2 && active && (stale_left == 3'd0);
    assign restart_taken = restart_now && handoff_pending;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending       <= 1'b0;
            gap_pending   <= 1'b0;
            stale_left    <= '0;
            restart_load  <= 1'b0;
            restart_start <= '0;
            restart_later <= '0;
            restart_count <= '0;
            mode_s3       <= MODE_IDLE;
            restart_s3    <= 1'b0;
            index_s3      <= 3'd7;
            valid_s3      <= 1'b0;
            handoff_s3    <= 1'b0;
            check_fail_s3 <= 1'b0;
        end else begin
            pending     <= (pending || !check_ok) && !restart_now;
            gap_pending <= (gap_pending || gap) && !restart_now;
            if (restart_now)
                stale_left <= 3'd5;
            else if (stale_left != 3'd0)
                stale_left <= stale_left - 3'd1;
            restart_load  <= restart_now;
            restart_start <= {rise_s2 + restart_back[27:16], restart_back[15:0]};
            restart_later <= {rise_s2 + restart_forward[27:16], restart_forward[15:0]};
            restart_count <= count_s2;

            mode_s3       <= restart_taken ? mode_next : mode_now;
            restart_s3    <= restart_now;
            index_s3      <= restart_now ? 3'd0 : (stale_left != 3'd0) ? 3'd6 - stale_left : 3'd7;
            valid_s3      <= check_ok && !pending && !gap_pending && !restart_now && stale_left == 3'd0
                             && !handoff_pending && !handoff_waiting;
            handoff_s3    <= restart_taken;
            check_fail_s3 <= !check_ok;
        end
    end

    // ------------------------------------------------------------------------
    //  Phase error, stages 3 to 5
    // ------------------------------------------------------------------------
    // PHE = J + (rise - edge) / P in periods, for the lock detector, the
    // calibration and the phase_error port. The multiply by the reciprocal
    // is split over its two halves. In tracking the error is taken modulo
    // one period, as the filter takes it from the nearest edge. A slip of a
    // whole CKV period leaves the output unchanged, and the loop settles
    // wherever it slipped to.

    logic signed [21:0] low_product, high_product;
    logic signed [6:0]  whole_s3, whole_s4;
    logic [2:0]         mode_s4;
    logic               valid_s4, handoff_s4, check_fail_s4;

    logic signed [21:0] low_next, high_next;

    fraction_products u_products (
        .distance     (distance_s2),
        .reciprocal   (reciprocal),
        .low_product  (low_next),
        .high_product (high_next)
    );

    always_ff @(posedge clk) begin
        low_product  <= low_next;
        high_product <= high_next;
        whole_s3     <= whole_s2;
    end

    // 1/16 steps times 2^17 / P is the fraction in 2^-21 periods, and its
    // 2^-16 periods are 2 high + floor(low / 32) exactly. The sum is split
    // at bit 11 with the carry registered, because a 22-bit add here was
    // mapped as a ripple chain longer than the period.
    logic signed [21:0] high_term, low_term;
    logic [10:0]        fraction_low_s4, fraction_high_s4;
    logic               fraction_carry_s4;

    assign high_term = high_product <<< 1;
    assign low_term  = low_product >>> 5;

    always_ff @(posedge clk) begin
        {fraction_carry_s4, fraction_low_s4} <= {1'b0, high_term[10:0]} + {1'b0, low_term[10:0]};
        fraction_high_s4                     <= high_term[21:11] + low_term[21:11];
        whole_s4                             <= whole_s3;
    end

    logic signed [21:0] phe_s4;
    assign phe_s4 = {fraction_high_s4 + {whole_s4[5:0], 5'b0} + 11'(fraction_carry_s4), fraction_low_s4};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode_s4       <= MODE_IDLE;
            valid_s4      <= 1'b0;
            handoff_s4    <= 1'b0;
            check_fail_s4 <= 1'b0;
            phe_s5        <= '0;
            phase_error_s5 <= '0;
            mode_s5       <= MODE_IDLE;
            valid_s5      <= 1'b0;
            handoff_s5    <= 1'b0;
            check_fail_s5 <= 1'b0;
        end else begin
            mode_s4       <= mode_s3;
            valid_s4      <= valid_s3;
            handoff_s4    <= handoff_s3;
            check_fail_s4 <= check_fail_s3;
            phe_s5        <= (mode_s4 == MODE_TRK) ? 22'($signed(phe_s4[15:0])) : phe_s4;
            phase_error_s5 <= !valid_s4         ? 16'd0
                            : (mode_s4 == MODE_TRK) ? 16'($signed(phe_s4[15:6]))
                            :                     phe_s4[21:6];
            mode_s5       <= mode_s4;
            valid_s5      <= valid_s4;
            handoff_s5    <= handoff_s4;
            check_fail_s5 <= check_fail_s4;
        end
    end

endmodule

// ============================================================================
//  Helpers mapped on their own
// ============================================================================
// ABC recovers area on every path of a module up to that module's longest
// path, and in phase_detect that relaxed these adds and products into ripple
// chains longer than the period. As modules of their own they are mapped for
// speed.

// The reference edge a word on, the edge passing FREF when it is at most the
// advance.
module reference_step (
    input  logic [26:0] reference_edge,
    input  logic [26:0] advance,
    input  logic [26:0] retreat,
    output logic [26:0] stepped,
    output logic        passes
);

    logic [27:0] earlier, later, beyond;

    assign earlier = {1'b0, reference_edge} - {1'b0, advance};
    assign later   = {1'b0, reference_edge} + {1'b0, retreat};
    assign beyond  = {1'b0, advance} - {1'b0, reference_edge};
    assign passes  = !beyond[27];
    assign stepped = passes ? later[26:0] : earlier[26:0];

endmodule

// The phase distance times both halves of the reciprocal.
module fraction_products (
    input  logic signed [13:0] distance,
    input  logic [15:0]        reciprocal,
    output logic signed [21:0] low_product,
    output logic signed [21:0] high_product
);

    assign low_product  = 22'(distance) * $signed({1'b0, reciprocal[9:4]});
    assign high_product = 22'(distance) * $signed({1'b0, reciprocal[15:10]});

endmodule

// The registered carry-save product added up, and the same for the edge one
// period later or earlier.
module gain_sums (
    input  logic [27:0]        sum_a,
    input  logic [27:0]        carry_a,
    input  logic               up_a,
    input  logic signed [26:0] gain_period,
    output logic signed [26:0] gain_sum,
    output logic signed [26:0] gain_sum_other
);

    logic [27:0] other_sum, other_carry, period_operand;

    assign period_operand = up_a ? 28'(gain_period) : ~28'(gain_period);
    assign other_sum      = sum_a ^ carry_a ^ period_operand;
    assign other_carry    = {(sum_a[26:0] & carry_a[26:0]) | (sum_a[26:0] & period_operand[26:0])
                             | (carry_a[26:0] & period_operand[26:0]), !up_a};
    assign gain_sum       = 27'(sum_a + carry_a);
    assign gain_sum_other = 27'(other_sum + other_carry);

endmodule
