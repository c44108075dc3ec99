// ============================================================================
//  phase_detect.sv        Reference phase, count check and phase error
// ============================================================================

module phase_detect #(
    parameter int STEPS = 96
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [20:0]        fcw,             // 5.16
    input  logic [11:0]        fraction_steps,  // fraction of the FCW times the period, 1/16 steps
    input  logic [15:0]        period,          // steps, 8 fraction bits
    input  logic [15:0]        reciprocal,      // 2^21 / period
    // stage 1 word
    input  logic [6:0]         rise,
    input  logic [5:0]         count_rise,
    input  logic [5:0]         count_fall,
    // sequencer and watchdog
    input  logic [2:0]         mode_now,
    input  logic [2:0]         mode_next,
    input  logic               handoff_pending,
    input  logic               gap,             // the watchdog saw the reference stop
    output logic               restart_taken,
    // reference edge, ahead of its word
    output logic [10:0]        product,         // fraction of the reference phase times the period, at capture
    output logic [11:0]        edge_s1,         // reference edge after FREF, 1/16 steps, with stage 1
    output logic [11:0]        wrap_s1,         // rise beyond it is an edge of the next or last period
    output logic               wrap_up_s1,
    // stage 2 tags
    output logic [2:0]         mode_s2,
    output logic               restart_s2,
    output logic               stale_s2,
    output logic [2:0]         index_s2,        // 0 restart, 1 to 4 stale, 7 otherwise
    output logic               valid_s2,
    output logic               handoff_s2,
    output logic               check_fail_s2,
    // stage 3
    output logic signed [21:0] phe_s3,          // 6.16 periods
    output logic [21:0]        phr_s3,          // 6.16 periods, the reference of the same word
    output logic [2:0]         mode_s3,
    output logic               restart_s3,
    output logic               valid_s3,
    output logic               handoff_s3,
    output logic               check_fail_s3
);

    // word modes
    localparam logic [2:0] MODE_IDLE   = 3'd0;
    localparam logic [2:0] MODE_PVT    = 3'd1;
    localparam logic [2:0] MODE_ACQ    = 3'd2;
    localparam logic [2:0] MODE_CAL    = 3'd3;
    localparam logic [2:0] MODE_TRK    = 3'd4;
    localparam logic [2:0] MODE_MANUAL = 3'd5;

    // ------------------------------------------------------------------------
    //  Reference phase ahead of the words
    // ------------------------------------------------------------------------
    // phr_ahead holds the reference phase of the word that the next clock
    // captures. Its fraction times the period places the reference edge in
    // TDC steps two clocks before the word's edge search is done, so that no
    // multiply waits for the measurement. A restart is applied here four
    // clocks after its word, which leaves the next four words on the old
    // reference (stale).

    logic [21:0] phr_ahead, phr_c, phr_s1, phr_s2;
    logic [5:0]  int_s1;
    logic [11:0] period_steps;
    logic        fix;

    assign period_steps = period[15:4];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phr_ahead <= '0;
        else
            phr_ahead <= phr_ahead + {1'b0, fcw} - (fix ? phe_s3 : 22'sd0);
    end

    // 2^-12 of a period times the period in 1/16 steps is good to 0.02 step
    logic [23:0] fraction_product;
    assign fraction_product = phr_ahead[15:4] * period_steps;

    always_ff @(posedge clk) begin
        product <= fraction_product[22:12];
        phr_c   <= phr_ahead;
    end

    // reference edge after FREF, (1 - fraction) * period, and the wrap point
    // half a period away from it
    logic [11:0] edge_c;
    assign edge_c = period_steps - {1'b0, product};

    always_ff @(posedge clk) begin
        edge_s1    <= edge_c;
        wrap_up_s1 <= edge_c <= {1'b0, period_steps[11:1]};
        wrap_s1    <= (edge_c <= {1'b0, period_steps[11:1]}) ? edge_c + {1'b0, period_steps[11:1]}
                                                             : edge_c - {1'b0, period_steps[11:1]};
        int_s1     <= phr_c[21:16];
        phr_s1     <= phr_c;
    end

    // ------------------------------------------------------------------------
    //  Count choice
    // ------------------------------------------------------------------------
    // The capture whose CKV edge lies at least a quarter period from FREF is
    // used. Below a quarter period the falling-edge capture has counted the
    // rising edge after FREF, above three quarters it has not, and between
    // them the rising-edge capture is read.

    logic [11:0] quarter, three_quarters;
    always_ff @(posedge clk) begin
        quarter        <= {2'b0, period_steps[11:2]};
        three_quarters <= {2'b0, period_steps[11:2]} + {1'b0, period_steps[11:1]};
    end

    logic [11:0] rise_time;             // 1/16 steps, the edge lies between levels rise - 1 and rise
    logic [5:0]  count_s2;
    assign rise_time = {1'b0, rise, 4'b0} - 12'd8;
    assign count_s2  = (rise_time < quarter)         ? count_fall - 6'd1
                     : (rise_time >= three_quarters) ? count_fall
                     :                                 count_rise;

    // ------------------------------------------------------------------------
    //  Count-step check
    // ------------------------------------------------------------------------
    // The variable phase must advance by the FCW within one period (five in
    // the PVT gear). With a the count step less the FCW's integer, that is
    // |a P - rise + previous rise - frac(FCW) P| < P. A missed or extra FREF
    // edge fails it, and the word restarts the reference phase.

    logic [5:0]         count_base;     // previous count plus the FCW's integer
    logic signed [14:0] rise_base;      // previous rise less frac(FCW) P
    logic               previous_ok;
    logic signed [5:0]  count_step;
    logic signed [14:0] step_error, period_signed;
    logic               edges_ok, narrow_ok, wide_ok, check_ok;

    assign count_step    = $signed(count_s2 - count_base);
    assign period_signed = $signed({3'b0, period_steps});
    always_comb begin
        case (count_step)
            -6'sd1:  step_error = -period_signed;
            6'sd1:   step_error = period_signed;
            6'sd2:   step_error = period_signed <<< 1;
            default: step_error = '0;
        endcase
        step_error = step_error - $signed({3'b0, rise_time}) + rise_base;
    end
    assign edges_ok  = rise < 7'(STEPS);
    assign narrow_ok = (count_step >= -6'sd1) && (count_step <= 6'sd2)
                       && (step_error > -period_signed) && (step_error < period_signed);
    assign wide_ok   = (count_step >= -6'sd5) && (count_step <= 6'sd6);
    assign check_ok  = edges_ok && previous_ok && ((mode_now == MODE_PVT) ? wide_ok : narrow_ok);

    // ------------------------------------------------------------------------
    //  Restarts
    // ------------------------------------------------------------------------
    // A handoff, a failed check or a gap that the watchdog flagged restarts
    // the reference phase on the first word with edges, outside the stale
    // words of the last restart. Words from a failed check up to the restart
    // are not valid.

    logic       pending, gap_pending;
    logic [2:0] stale_left;
    logic       active, restart_now, need;

    assign active        = handoff_pending || mode_now == MODE_PVT || mode_now == MODE_ACQ
                           || mode_now == MODE_CAL || mode_now == MODE_TRK;
    assign need          = pending || gap_pending || gap || handoff_pending || !check_ok;
    assign restart_now   = need && edges_ok && active && (stale_left == 3'd0);
    assign restart_taken = restart_now && handoff_pending;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending       <= 1'b0;
            gap_pending   <= 1'b0;
            stale_left    <= '0;
            previous_ok   <= 1'b0;
            count_base    <= '0;
            rise_base     <= '0;
            mode_s2       <= MODE_IDLE;
            restart_s2    <= 1'b0;
            stale_s2      <= 1'b0;
            index_s2      <= 3'd7;
            valid_s2      <= 1'b0;
            handoff_s2    <= 1'b0;
            check_fail_s2 <= 1'b0;
        end else begin
            pending     <= (pending || !check_ok) && !restart_now;
            gap_pending <= (gap_pending || gap) && !restart_now;
            if (restart_now)
                stale_left <= 3'd4;
            else if (stale_left != 3'd0)
                stale_left <= stale_left - 3'd1;
            previous_ok <= edges_ok;
            count_base  <= count_s2 + {1'b0, fcw[20:16]};
            rise_base   <= $signed({3'b0, rise_time}) - $signed({3'b0, fraction_steps});

            mode_s2       <= restart_taken ? mode_next : mode_now;
            restart_s2    <= restart_now;
            stale_s2      <= stale_left != 3'd0;
            index_s2      <= restart_now ? 3'd0 : (stale_left != 3'd0) ? 3'd5 - stale_left : 3'd7;
            valid_s2      <= check_ok && !pending && !gap_pending && !gap && !restart_now;
            handoff_s2    <= restart_taken;
            check_fail_s2 <= !check_ok;
        end
    end

    // ------------------------------------------------------------------------
    //  Phase error
    // ------------------------------------------------------------------------
    // PHE = PHR - PHV = J + (rise - edge) / P, with J = int(PHR) + 1 - count.
    // A stale word is brought onto the restarted reference by subtracting
    // the restart word's own error.

    logic signed [12:0] distance_s2;
    logic [5:0]         whole_s2;
    logic signed [21:0] offset;

    always_ff @(posedge clk) begin
        distance_s2 <= $signed({1'b0, rise_time}) - $signed({1'b0, edge_s1});
        whole_s2    <= int_s1 + 6'd1 - count_s2;
        phr_s2      <= phr_s1;
    end

    // One sum, so that the multiply and the adds map as one. Twelve bits of
    // the reciprocal hold the fraction to 2^-11 of its value.
    logic signed [26:0] phe_wide;       // 2^-21 periods
    logic signed [21:0] phe_next;
    assign phe_wide = 27'(distance_s2) * $signed({1'b0, reciprocal[15:4]}) + $signed({whole_s2, 21'b0})
                    - $signed({stale_s2 ? offset : 22'sd0, 5'b0});
    assign phe_next = 22'(phe_wide >>> 5);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phe_s3        <= '0;
            phr_s3        <= '0;
            offset        <= '0;
            fix           <= 1'b0;
            mode_s3       <= MODE_IDLE;
            restart_s3    <= 1'b0;
            valid_s3      <= 1'b0;
            handoff_s3    <= 1'b0;
            check_fail_s3 <= 1'b0;
        end else begin
            phe_s3        <= phe_next;
            phr_s3        <= phr_s2 - (stale_s2 ? offset : 22'sd0);
            if (restart_s2)
                offset <= phe_next;
            fix           <= restart_s2;
            mode_s3       <= mode_s2;
            restart_s3    <= restart_s2;
            valid_s3      <= valid_s2;
            handoff_s3    <= handoff_s2;
            check_fail_s3 <= check_fail_s2;
        end
    end

endmodule
