// ============================================================================
//  loop_filter.sv         Gear-shifted loop filter and bank codes
// ============================================================================

module loop_filter #(
    // nominal gains, codes per reference frequency, 10.6, from the mean bank
    // steps of the model bench's tt plant at 2.0 GHz (normaliser.sv)
    parameter logic [15:0] N_PVT = 16'd614,    //   9.60, 10.42 MHz
    parameter logic [15:0] N_ACQ = 16'd7246    // 113.2, 0.883 MHz
) (
    input  logic               clk,
    input  logic               rst_n,

    // gain of the gear, from the normaliser
    input  logic [17:0]        terms,
    input  logic signed [26:0] gain_period,     // G P
    input  logic [15:0]        step_ratio,      // acquisition step in tracking steps, 10.6
    input  logic [3:0]         integral_shift,  // rho = alpha 2^-integral_shift

    // reference edge and words, from the phase detector
    input  logic signed [26:0] edge_gain,       // at capture
    input  logic signed [26:0] edge_gain_other,
    input  logic [6:0]         rise,            // stage 1
    input  logic [11:0]        wrap_s1,
    input  logic               wrap_up_s1,
    input  logic signed [6:0]  whole_s2,        // stage 2
    input  logic [2:0]         mode_now,
    input  logic [2:0]         mode_s3,         // stage 3 tags
    input  logic               valid_s3,
    input  logic               handoff_s3,
    input  logic [2:0]         index_s3,

    // presets, overrides and calibration
    input  logic               preset_en,
    input  logic [4:0]         preset_pvt,
    input  logic [5:0]         preset_acq,
    input  logic [15:0]        preset_trk,      // 4.12 cells
    input  logic [4:0]         override_pvt,
    input  logic [5:0]         override_acq,
    input  logic [4:0]         override_cells,
    input  logic [4:0]         cal_cells,
    input  logic               cal_acq_up,
    input  logic               cal_ok,
    input  logic               cal_failed,
    input  logic [20:0]        cal_integrator,

    // codes
    output logic [4:0]         pvt,
    output logic [5:0]         acq,
    output logic signed [26:0] dsm_value,       // 2^-16 cells, to the modulator
    output logic               dsm_run,
    output logic [20:0]        integrator,      // 5.16 cells
    output logic               step_settled,    // the last PVT step has reached the oscillator
    output logic               pvt_close        // the last PVT step moved the code by at most one
);

    // word modes
    localparam logic [2:0] MODE_IDLE   = 3'd0;
    localparam logic [2:0] MODE_PVT    = 3'd1;
    localparam logic [2:0] MODE_ACQ    = 3'd2;
    localparam logic [2:0] MODE_CAL    = 3'd3;
    localparam logic [2:0] MODE_TRK    = 3'd4;
    localparam logic [2:0] MODE_MANUAL = 3'd5;

    localparam logic [20:0] CELLS_MAX  = 21'h100000;     // 16 cells
    localparam logic [20:0] CENTRE     = 21'h080000;     // 8 cells
    localparam logic [20:0] WINDOW_LOW = 21'h040000;     // 4 cells
    localparam logic [20:0] WINDOW_TOP = 21'h0C0000;     // 12 cells
    localparam int          PVT_CENTRE = 16;
    localparam int          ACQ_CENTRE = 32;
    localparam logic signed [26:0] HALF_CODE = 27'sh0008000;

    // PVT steps, in words from the restart at stage 3
    localparam logic [4:0]  PVT_STEP_WORD    = 5'd8;
    localparam logic [4:0]  PVT_SETTLED_WORD = 5'd15;

    // PVT remainder in acquisition codes, 10.6
    localparam logic [15:0] PVT_TO_ACQ = 16'((32'(N_ACQ) * 64) / 32'(N_PVT));

    // ------------------------------------------------------------------------
    //  Helpers
    // ------------------------------------------------------------------------

    // a gain term added to a sum as operand and carry, negated on request
    function automatic logic [27:0] term_operand(input logic [5:0] term, input logic [11:0] value,
                                                 input logic negate);
        logic [27:0] shifted;
        shifted = {16'b0, value} << term[3:0];
        if (!term[5])
            return '0;
        return (term[4] ^ negate) ? ~shifted : shifted;
    endfunction

    function automatic logic [1:0] term_carries(input logic [17:0] set, input logic negate);
        return {1'b0, set[5] & (set[4] ^ negate)} + {1'b0, set[11] & (set[10] ^ negate)}
             + {1'b0, set[17] & (set[16] ^ negate)};
    endfunction

    // carry-save adder, {sum, shifted carry}
    function automatic logic [55:0] compress(input logic [27:0] a, input logic [27:0] b, input logic [27:0] c);
        logic [28:0] carry;
        carry = {(a & b) | (a & c) | (b & c), 1'b0};
        return {a ^ b ^ c, carry[27:0]};
    endfunction

    // bank code from its integer raise, clamped
    function automatic logic [5:0] code_of(input logic signed [10:0] rounded, input int centre, input int top);
        logic signed [11:0] code;
        code = 12'(centre) - 12'(rounded);
        if (code < 0)
            return 6'd0;
        else if (code > 12'(top))
            return 6'(top);
        else
            return 6'(code);
    endfunction

    // part of a raise, half a code up, that the code could not express, within one step
    function automatic logic signed [17:0] code_remainder(input logic signed [26:0] raise_value, input int centre,
                                                          input logic [5:0] code);
        logic signed [26:0] left;
        left = raise_value - HALF_CODE - ((27'(centre) - 27'(code)) <<< 16);
        if (left < -27'sh10000)
            return -18'sh10000;
        else if (left > 27'sh10000)
            return 18'sh10000;
        else
            return 18'(left);
    endfunction

    // ------------------------------------------------------------------------
    //  Proportional datapath
    // ------------------------------------------------------------------------
    // One datapath serves every gear with the gear's own terms G. In
    // tracking it forms x = I + G (edge - rise) cells, choosing the edge
    // candidate that the rise lies nearest, and the proportional part alone
    // for the integrator. In the PVT and acquisition gears it forms
    // offset + 1/2 + G (rise - edge) codes, to which stage 4 adds G P times
    // the whole periods of the error. The offset keeps the code that the
    // gear started from.

    logic               tracking_1, tracking_2;
    logic signed [26:0] base, base_other, proportional, proportional_other;
    logic signed [26:0] offset;         // acquisition offset carried from PVT

    // stage 1
    always_ff @(posedge clk) begin
        tracking_1 <= (mode_now == MODE_TRK);
        if (mode_now == MODE_TRK) begin
            base       <= $signed({6'b0, integrator}) + edge_gain;
            base_other <= $signed({6'b0, integrator}) + edge_gain_other;
        end else begin
            base       <= offset + HALF_CODE - edge_gain;
            base_other <= offset + HALF_CODE - edge_gain;
        end
        proportional       <= edge_gain;
        proportional_other <= edge_gain_other;
    end

    // stage 2
    logic [11:0]        rise_time;
    logic               wrapped;
    logic signed [26:0] base_s2, proportional_s2;
    logic [27:0]        rise_sum, rise_carry;

    assign rise_time = {1'b0, rise, 4'b0} - 12'd8;
    assign wrapped   = tracking_1 && (wrap_up_s1 ? (rise_time > wrap_s1) : (rise_time < wrap_s1));

    always_comb begin
        logic [27:0] a, b, c;
        logic [55:0] level;
        a     = term_operand(terms[5:0],   {1'b0, rise, 4'b0}, tracking_1);
        b     = term_operand(terms[11:6],  {1'b0, rise, 4'b0}, tracking_1);
        c     = term_operand(terms[17:12], {1'b0, rise, 4'b0}, tracking_1);
        level = compress(a, b, c);
        {rise_sum, rise_carry} = compress(level[55:28], level[27:0], 28'(term_carries(terms, tracking_1)));
    end

    logic [27:0] rise_sum_s2, rise_carry_s2;
    always_ff @(posedge clk) begin
        tracking_2      <= tracking_1;
        base_s2         <= wrapped ? base_other : base;
        proportional_s2 <= wrapped ? proportional_other : proportional;
        rise_sum_s2     <= rise_sum;
        rise_carry_s2   <= rise_carry;
    end

    // stage 3, and G P times the whole periods in carry-save form
    logic signed [26:0] x_s3, proportional_s3;
    logic [27:0]        whole_sum, whole_carry;

    always_comb begin
        logic [27:0] operand [8];
        logic [55:0] level_a, level_b, level_c, level_d, level_e, level_f;
        for (int i = 0; i < 6; i++)
            operand[i] = whole_s2[i] ? 28'(gain_period) << i : 28'd0;
        operand[6] = whole_s2[6] ? ~(28'(gain_period) << 6) : 28'd0;
        operand[7] = {27'b0, whole_s2[6]};
        level_a = compress(operand[0], operand[1], operand[2]);
        level_b = compress(operand[3], operand[4], operand[5]);
        level_c = compress(level_a[55:28], level_a[27:0], level_b[55:28]);
        level_d = compress(level_b[27:0], operand[6], operand[7]);
        level_e = compress(level_c[55:28], level_c[27:0], level_d[55:28]);
        level_f = compress(level_e[55:28], level_e[27:0], level_d[27:0]);
        {whole_sum, whole_carry} = level_f;
    end

    logic [27:0] whole_sum_s3, whole_carry_s3;
    logic signed [26:0] x_next, proportional_next;

    sum_of_three u_x (
        .a   (28'(base_s2)),
        .b   (rise_sum_s2),
        .c   (rise_carry_s2),
        .sum (x_next)
    );

    sum_of_three u_proportional (
        .a   (28'(proportional_s2)),
        .b   (rise_sum_s2),
        .c   (rise_carry_s2),
        .sum (proportional_next)
    );

    always_ff @(posedge clk) begin
        x_s3            <= x_next;
        proportional_s3 <= proportional_next;
        whole_sum_s3    <= whole_sum;
        whole_carry_s3  <= whole_carry;
    end

    // ------------------------------------------------------------------------
    //  Modulator input, stage 4
    // ------------------------------------------------------------------------
    // Held and stale words pass the integrator. The handoff word into
    // tracking keeps the last input, because the integrator takes its start
    // value in the same clock.

    logic signed [26:0] x_held;
    logic               fresh;

    // A valid word is never a restart or a stale word (index 7), so the
    // index is left out of this select on the proportional path.
    assign fresh = valid_s3;

    always_comb begin
        case (mode_s3)
            MODE_TRK:    dsm_value = handoff_s3 ? x_held
                                   : fresh      ? x_s3
                                   :              $signed({6'b0, integrator});
            MODE_CAL:    dsm_value = $signed({6'b0, cal_cells, 16'b0});
            MODE_MANUAL: dsm_value = $signed({6'b0, override_cells, 16'b0});
            default:     dsm_value = $signed({6'b0, CENTRE});
        endcase
    end
    assign dsm_run = (mode_s3 == MODE_TRK);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            x_held <= $signed({6'b0, CENTRE});
        else
            x_held <= dsm_value;
    end

    // ------------------------------------------------------------------------
    //  PVT steps
    // ------------------------------------------------------------------------
    // The PVT gear steps once a restart, on the eighth word after it, whose
    // phase error is eight cycles of the frequency error on a settled code.
    // With alpha = 2^-3 that step is the whole error. Every word before it
    // was measured before the code can have moved, and a proportional gear
    // on them runs several codes past the target. step_settled restarts the
    // reference on the ninth word after the step, the first whose cycle
    // starts after the new code has settled in the oscillator, and the next
    // step follows eight words later, so a step takes 17 words. The gear
    // hands over once its dwell has passed and a step has moved the code by
    // at most one (sequencer.sv), because one step at the nominal gain
    // leaves up to a sixth of a large error where the PVT step is small.

    logic [4:0] word_age;               // words since the last restart
    logic       pvt_turn, step_due;
    logic [4:0] pvt_new;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            word_age <= '0;
        else if (index_s3 == 3'd0)
            word_age <= 5'd1;
        else if (word_age != 5'h1F)
            word_age <= word_age + 5'd1;
    end

    assign pvt_turn = word_age == PVT_STEP_WORD;

    // decided a clock ahead, off the word age's compare
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            step_due <= 1'b0;
        else
            step_due <= mode_now == MODE_PVT && word_age == PVT_SETTLED_WORD - 5'd1 && index_s3 != 3'd0;
    end

    assign step_settled = step_due;

    // ------------------------------------------------------------------------
    //  PVT and acquisition raise, stages 4 and 5
    // ------------------------------------------------------------------------
    // raise is the filter's raise plus half a code, so that the code is its
    // integer part. The PVT remainder in acquisition codes and the
    // acquisition remainder in tracking cells are formed continuously from
    // the last raise, which stands while a handoff waits for its gains.

    logic signed [26:0] raise;
    logic               raise_new;
    logic [2:0]         raise_mode;
    logic signed [17:0] pvt_remainder, acq_remainder;
    logic signed [26:0] pvt_carry;
    logic signed [20:0] acq_carry;
    logic [5:0]         acq_start;
    logic [2:0]         last_mode;
    logic [3:0]         window_delay [4];
    logic [1:0]         window_step;

    assign pvt_new = 5'(code_of(11'(raise >>> 16), PVT_CENTRE, 31));

    always_ff @(posedge clk) begin
        logic [55:0] level;
        level = compress(whole_sum_s3, whole_carry_s3, 28'(x_s3));
        if (valid_s3 && ((mode_s3 == MODE_PVT && pvt_turn) || mode_s3 == MODE_ACQ) && !handoff_s3)
            raise <= 27'(level[55:28] + level[27:0]);
        raise_new  <= valid_s3 && ((mode_s3 == MODE_PVT && pvt_turn) || mode_s3 == MODE_ACQ) && !handoff_s3;
        raise_mode <= mode_s3;
    end

    // remainders in 2^-8 codes, each times its factor in two halves, three
    // clocks each, for the handoffs
    logic signed [9:0]  pvt_rest, acq_rest;
    logic signed [15:0] pvt_low, pvt_high, acq_low, acq_high;
    always_ff @(posedge clk) begin
        pvt_remainder <= code_remainder(raise, PVT_CENTRE, {1'b0, pvt});
        acq_remainder <= code_remainder(raise, ACQ_CENTRE, acq);
        pvt_low       <= 16'(pvt_remainder >>> 8) * $signed({1'b0, PVT_TO_ACQ[4:0]});
        pvt_high      <= 16'(pvt_remainder >>> 8) * $signed({1'b0, PVT_TO_ACQ[9:5]});
        acq_low       <= 16'(acq_remainder >>> 8) * $signed({1'b0, step_ratio[4:0]});
        acq_high      <= 16'(acq_remainder >>> 8) * $signed({1'b0, step_ratio[9:5]});
        pvt_carry     <= (27'(pvt_high) <<< 7) + (27'(pvt_low) <<< 2);
        acq_carry     <= (21'(acq_high) <<< 7) + (21'(acq_low) <<< 2);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            offset    <= '0;
            acq_start <= 6'(ACQ_CENTRE);
            last_mode <= MODE_IDLE;
        end else begin
            if (valid_s3 || handoff_s3)
                last_mode <= mode_s3;
            if (handoff_s3) begin
                case (mode_s3)
                    MODE_PVT:
                        offset <= (27'(PVT_CENTRE) - 27'(pvt)) <<< 16;
                    MODE_ACQ:
                        if (last_mode == MODE_PVT)
                            offset <= pvt_carry;
                        else
                            offset <= (27'(ACQ_CENTRE) - 27'(acq)) <<< 16;
                    MODE_CAL:
                        acq_start <= acq;
                    default: ;
                endcase

            // a restart inside the PVT gear keeps the present code
            end else if (index_s3 == 3'd0 && mode_s3 == MODE_PVT) begin
                offset <= (27'(PVT_CENTRE) - 27'(pvt)) <<< 16;
            end
        end
    end

    // The codes drive the banks straight from their registers. They take
    // their start values, the preset codes on a preset start, by a
    // synchronous reset, because a preset is not a constant.

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            pvt       <= preset_en ? preset_pvt : 5'(PVT_CENTRE);
            acq       <= preset_en ? preset_acq : 6'(ACQ_CENTRE);
            pvt_close <= 1'b0;

        // handoffs, stage 4
        end else if (handoff_s3) begin
            case (mode_s3)
                MODE_PVT: begin
                    acq       <= 6'(ACQ_CENTRE);
                    pvt_close <= 1'b0;
                end
                MODE_ACQ:
                    if (last_mode == MODE_PVT)
                        acq <= code_of(11'((pvt_carry + HALF_CODE) >>> 16), ACQ_CENTRE, 63);
                MODE_TRK:
                    if (last_mode == MODE_IDLE) begin
                        pvt <= preset_pvt;
                        acq <= preset_acq;
                    end else if (last_mode == MODE_CAL) begin
                        acq <= acq_start;
                    end
                default: ;
            endcase

        // codes, stage 5
        end else if (raise_new) begin
            if (raise_mode == MODE_PVT) begin
                pvt       <= pvt_new;
                pvt_close <= {1'b0, pvt_new} <= {1'b0, pvt} + 6'd1 && {1'b0, pvt} <= {1'b0, pvt_new} + 6'd1;
            end else
                acq <= code_of(11'(raise >>> 16), ACQ_CENTRE, 63);

        end else begin
            case (mode_s3)
                MODE_CAL:
                    acq <= acq_start + {5'b0, cal_acq_up};
                MODE_MANUAL: begin
                    pvt <= override_pvt;
                    acq <= override_acq;
                end
                MODE_TRK:
                    if (window_step == 2'b01 && acq != 6'd63)
                        acq <= acq + 6'd1;
                    else if (window_step == 2'b11 && acq != 6'd0)
                        acq <= acq - 6'd1;
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    //  Integrator and tracking window, stages 4 and 5
    // ------------------------------------------------------------------------
    // The integral step is the proportional term times rho / alpha, shifted
    // at stage 4 and added at stage 5. At 12 cells the acquisition code
    // rises one step and the integrator drops the measured step ratio, at 4
    // cells the reverse. The code moves four clocks later, with the first
    // modulator output that carries the new integrator. A handoff into
    // tracking sets the integrator at stage 4.
    //
    // The window is decided a clock ahead from the registered integrator, so
    // that its compare stays off the integrator's adder. The decision is
    // skipped in the clock after one, whose integrator it has not yet seen.
    //
    // After a failed calibration the true step ratio is unknown, and a
    // window step that drops the nominal ratio from the integrator can leave
    // the oscillator several tracking steps off, enough to lose lock. The
    // acquisition code is then held, and the integrator keeps the whole
    // tracking bank.

    logic signed [22:0] integral_step, window_shift, integrator_next;
    logic               step_s4, tracking_s4;
    logic [1:0]         window_now, window_flag;
    logic [20:0]        ratio_cells;

    assign ratio_cells = 21'({5'b0, step_ratio} << 10);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral_step <= '0;
            step_s4       <= 1'b0;
            tracking_s4   <= 1'b0;
        end else begin
            integral_step <= 23'(proportional_s3 >>> integral_shift);
            step_s4       <= fresh && mode_s3 == MODE_TRK && !handoff_s3;
            tracking_s4   <= mode_s3 == MODE_TRK && !handoff_s3;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            window_flag <= 2'b00;
        else if (window_flag != 2'b00 || cal_failed)
            window_flag <= 2'b00;
        else if (integrator >= WINDOW_TOP && acq != 6'd63)
            window_flag <= 2'b01;
        else if (integrator < WINDOW_LOW && acq != 6'd0)
            window_flag <= 2'b11;
        else
            window_flag <= 2'b00;
    end

    always_comb begin
        window_now   = window_flag;
        window_shift = '0;
        if (window_flag == 2'b01)
            window_shift = -$signed({2'b0, ratio_cells});
        else if (window_flag == 2'b11)
            window_shift = $signed({2'b0, ratio_cells});
        integrator_next = $signed({2'b0, integrator}) + window_shift + (step_s4 ? integral_step : 23'sd0);
    end

    function automatic logic [20:0] cells_of(input logic signed [22:0] value);
        if (value < 0)
            return '0;
        else if (value > $signed({2'b0, CELLS_MAX}))
            return CELLS_MAX;
        else
            return 21'(value);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= CENTRE;
            for (int k = 0; k < 4; k++)
                window_delay[k] <= '0;
            window_step <= '0;
        end else begin
            window_delay[0] <= '0;
            for (int k = 1; k < 4; k++)
                window_delay[k] <= window_delay[k-1];
            window_step <= window_delay[3][1:0];
            if (mode_s3 == MODE_TRK && handoff_s3) begin
                case (last_mode)
                    MODE_IDLE: integrator <= {1'b0, preset_trk, 4'b0};
                    MODE_CAL:  integrator <= cal_ok ? cal_integrator : CENTRE;
                    default:   integrator <= cells_of($signed({2'b0, CENTRE}) - 23'(acq_carry));
                endcase
            end else if (tracking_s4 && mode_s3 == MODE_TRK) begin
                integrator      <= cells_of(integrator_next);
                window_delay[0] <= {2'b0, window_now};
            end
        end
    end

endmodule

// ============================================================================
//  Three-operand sum
// ============================================================================
// A module of its own, so that ABC maps it for speed rather than relaxing
// it towards the filter's longest path.

module sum_of_three (
    input  logic [27:0]        a,
    input  logic [27:0]        b,
    input  logic [27:0]        c,
    output logic signed [26:0] sum
);

    logic [27:0] partial, carry;

    assign partial = a ^ b ^ c;
    assign carry   = {(a[26:0] & b[26:0]) | (a[26:0] & c[26:0]) | (b[26:0] & c[26:0]), 1'b0};
    assign sum     = 27'(partial + carry);

endmodule
