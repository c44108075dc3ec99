// ============================================================================
//  loop_filter.sv         Gear-shifted loop filter and bank codes
// ============================================================================

module loop_filter #(
    // oscillator gain normalisation, codes per reference frequency, 10.6,
    // nominal values from the dco bench at tt, 27 C
    parameter logic [15:0] N_PVT           = 16'd603,   //   9.42
    parameter logic [15:0] N_ACQ           = 16'd8678,  // 135.6
    parameter int          ALPHA_PVT_SHIFT = 3,         // 2^-3
    parameter int          ALPHA_ACQ_SHIFT = 4          // 2^-4
) (
    input  logic                  clk,
    input  logic                  rst_n,

    // tracking gain, from the normaliser
    input  logic [17:0]           terms,          // three gain terms
    input  logic signed [26:0]    gain_edge,      // G (P + 1/2 step), 2^-16 cells
    input  logic signed [26:0]    gain_edge_up,   // the same plus G P
    input  logic signed [26:0]    gain_edge_down, // the same less G P
    input  logic [15:0]           n_trk,          // cells per reference frequency, 10.6
    input  logic [15:0]           step_ratio,     // acquisition step in tracking steps, 10.6
    input  logic [3:0]            rho_shift,

    // reference edge and words, from the phase detector
    input  logic [10:0]           product,
    input  logic [15:0]           period,
    input  logic [6:0]            rise,
    input  logic [11:0]           wrap_s1,
    input  logic                  wrap_up_s1,
    input  logic [2:0]            mode_s2,
    input  logic                  valid_s2,
    input  logic                  handoff_s2,
    input  logic [2:0]            index_s2,
    input  logic signed [21:0]    phe_s3,
    input  logic [2:0]            mode_s3,
    input  logic                  valid_s3,
    input  logic                  handoff_s3,

    // presets, overrides and calibration
    input  logic [4:0]            preset_pvt,
    input  logic [5:0]            preset_acq,
    input  logic [15:0]           preset_trk,     // 4.12 cells
    input  logic [4:0]            override_pvt,
    input  logic [5:0]            override_acq,
    input  logic [4:0]            override_cells,
    input  logic [4:0]            cal_cells,
    input  logic                  cal_acq_up,
    input  logic                  cal_ok,
    input  logic [20:0]           cal_integrator,

    // codes
    output logic [4:0]            pvt,
    output logic [5:0]            acq,
    output logic signed [26:0]    dsm_value,      // 2^-16 cells, to the modulator
    output logic                  dsm_run,
    output logic [20:0]           integrator      // 5.16 cells
);

    // word modes
    localparam logic [2:0] MODE_IDLE   = 3'd0;
    localparam logic [2:0] MODE_PVT    = 3'd1;
    localparam logic [2:0] MODE_ACQ    = 3'd2;
    localparam logic [2:0] MODE_CAL    = 3'd3;
    localparam logic [2:0] MODE_TRK    = 3'd4;
    localparam logic [2:0] MODE_MANUAL = 3'd5;

    // a gain term is {enable, negative, shift[3:0]}
    localparam int TERM_BITS = 6;

    localparam logic [20:0]        CELLS_MAX  = 21'h100000;     // 16 cells
    localparam logic [20:0]        CENTRE     = 21'h080000;     // 8 cells
    localparam logic [20:0]        WINDOW_LOW = 21'h040000;     // 4 cells
    localparam logic [20:0]        WINDOW_TOP = 21'h0C0000;     // 12 cells
    localparam int                 PVT_CENTRE = 16;
    localparam int                 ACQ_CENTRE = 32;

    // PVT remainder in acquisition codes, 10.6
    localparam logic [15:0] PVT_TO_ACQ = 16'((32'(N_ACQ) * 64) / 32'(N_PVT));

    // ------------------------------------------------------------------------
    //  Helpers
    // ------------------------------------------------------------------------

    // bank code from its integer raise, clamped
    function automatic logic [5:0] code_of(input logic signed [13:0] rounded, input int centre, input int top);
        logic signed [14:0] code;
        code = 15'(centre) - 15'(rounded);
        if (code < 0)
            return 6'd0;
        else if (code > 15'(top))
            return 6'(top);
        else
            return 6'(code);
    endfunction

    // A gain term subtracted from a sum: the operand is the shifted value,
    // inverted for a positive term, and the carry completes the negation.
    function automatic logic [27:0] term_operand(input logic [TERM_BITS-1:0] term, input logic [11:0] value);
        logic [27:0] shifted;
        shifted = {16'b0, value} << term[3:0];
        if (!term[5])
            return '0;
        return term[4] ? shifted : ~shifted;
    endfunction

    function automatic logic term_carry(input logic [TERM_BITS-1:0] term);
        return term[5] & ~term[4];
    endfunction

    // ------------------------------------------------------------------------
    //  Proportional path, reference edge times the gain
    // ------------------------------------------------------------------------
    // The gain G is alpha / K over the period in steps, so that the
    // proportional term is G (edge - rise) cells. G times the edge is formed
    // a clock ahead, for both choices of the period that the rise may lie in.

    logic [17:0]        terms_s1;
    logic signed [26:0] edge_gain, edge_gain_wrapped;
    logic [11:0]        period_steps;
    logic               up_c;
    logic [27:0]        edge_0, edge_1, edge_2;
    logic [1:0]         edge_carry;

    assign period_steps = period[15:4];
    assign up_c         = (period_steps - {1'b0, product}) <= {1'b0, period_steps[11:1]};
    assign edge_0       = term_operand(terms[5:0],   {1'b0, product});
    assign edge_1       = term_operand(terms[11:6],  {1'b0, product});
    assign edge_2       = term_operand(terms[17:12], {1'b0, product});
    assign edge_carry   = 2'(term_carry(terms[5:0])) + 2'(term_carry(terms[11:6])) + 2'(term_carry(terms[17:12]));

    always_ff @(posedge clk) begin
        edge_gain         <= 27'(28'(gain_edge) + edge_0 + edge_1 + edge_2 + 28'(edge_carry));
        edge_gain_wrapped <= 27'(28'(up_c ? gain_edge_up : gain_edge_down) + edge_0 + edge_1 + edge_2
                                 + 28'(edge_carry));
        terms_s1          <= terms;
    end

    // ------------------------------------------------------------------------
    //  Proportional path, stage 2
    // ------------------------------------------------------------------------

    logic [11:0]        rise_time;
    logic               wrapped;
    logic signed [26:0] x_s2;
    logic [27:0]        rise_0, rise_1, rise_2;
    logic [1:0]         rise_carry;

    assign rise_time  = {1'b0, rise, 4'b0} - 12'd8;
    assign wrapped    = wrap_up_s1 ? (rise_time > wrap_s1) : (rise_time < wrap_s1);
    assign rise_0     = term_operand(terms_s1[5:0],   {1'b0, rise, 4'b0});
    assign rise_1     = term_operand(terms_s1[11:6],  {1'b0, rise, 4'b0});
    assign rise_2     = term_operand(terms_s1[17:12], {1'b0, rise, 4'b0});
    assign rise_carry = 2'(term_carry(terms_s1[5:0])) + 2'(term_carry(terms_s1[11:6]))
                      + 2'(term_carry(terms_s1[17:12]));

    always_ff @(posedge clk)
        x_s2 <= 27'({7'b0, integrator} + 28'(wrapped ? edge_gain_wrapped : edge_gain)
                    + rise_0 + rise_1 + rise_2 + 28'(rise_carry));

    // ------------------------------------------------------------------------
    //  Modulator input, stage 3
    // ------------------------------------------------------------------------
    // Held and stale words pass the integrator. The first four words after a
    // handoff into tracking keep the last input, because the integrator's
    // start value reaches its register only with the handoff word's stage 6.

    logic signed [26:0] x_held;
    logic [1:0]         entry_left;
    logic               entry_keep;

    assign entry_keep = (handoff_s2 && mode_s2 == MODE_TRK) || entry_left != 2'd0;

    always_comb begin
        case (mode_s2)
            MODE_TRK:    dsm_value = entry_keep                       ? x_held
                                   : (valid_s2 && index_s2 == 3'd7) ? x_s2
                                   :                                    $signed({6'b0, integrator});
            MODE_CAL:    dsm_value = $signed({6'b0, cal_cells, 16'b0});
            MODE_MANUAL: dsm_value = $signed({6'b0, override_cells, 16'b0});
            default:     dsm_value = $signed({6'b0, CENTRE});
        endcase
    end
    assign dsm_run = (mode_s2 == MODE_TRK);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            x_held     <= $signed({6'b0, CENTRE});
            entry_left <= '0;
        end else begin
            x_held <= dsm_value;
            if (handoff_s2 && mode_s2 == MODE_TRK)
                entry_left <= 2'd3;
            else if (entry_left != 2'd0)
                entry_left <= entry_left - 2'd1;
        end
    end

    // ------------------------------------------------------------------------
    //  Proportional gears and handoffs, stage 4
    // ------------------------------------------------------------------------
    // The PVT and acquisition gears work on the phase error in 2^-8 periods
    // and hold their raise in 2^-8 codes. raise is half a code above the
    // filter's value, so that the code is its integer part. The PVT
    // remainder in acquisition codes is formed a clock ahead of the handoff,
    // from the raise of the word before the last PVT word.

    localparam logic signed [15:0] HALF_CODE = 16'sd128;
    localparam logic signed [15:0] ONE_CODE  = 16'sd256;

    function automatic logic signed [15:0] code_remainder(input logic signed [15:0] raise_value, input int centre,
                                                          input logic [5:0] code);
        logic signed [16:0] left;
        left = 17'(raise_value) - 17'sd128 - ((17'(centre) - 17'(code)) <<< 8);
        if (left < -17'sd256)
            return -ONE_CODE;
        else if (left > 17'sd256)
            return ONE_CODE;
        else
            return 16'(left);
    endfunction

    logic signed [15:0] raise;          // PVT or acquisition raise plus half a code
    logic signed [15:0] offset;         // acquisition offset carried from PVT
    logic signed [15:0] pvt_carry;
    logic [5:0]         acq_start;      // acquisition code when calibration began
    logic [2:0]         last_mode;      // mode of the word before, at stage 4
    logic signed [13:0] phe_coarse;
    logic signed [29:0] pvt_sum, acq_sum;
    logic signed [26:0] carry_product;

    assign phe_coarse = phe_s3[21:8];
    assign pvt_sum    = 30'(phe_coarse) * $signed({1'b0, N_PVT}) + (30'sd1 <<< (7 + 6 + ALPHA_PVT_SHIFT));
    assign acq_sum    = 30'(phe_coarse) * $signed({1'b0, N_ACQ}) + (30'(offset) <<< (6 + ALPHA_ACQ_SHIFT))
                      + (30'sd1 <<< (7 + 6 + ALPHA_ACQ_SHIFT));
    assign carry_product = 27'(code_remainder(raise, PVT_CENTRE, {1'b0, pvt})) * $signed({1'b0, PVT_TO_ACQ});

    // integral operands: the phase error in 2^-12 periods within half a
    // period and the gain in whole cells per reference frequency, or at a
    // handoff into tracking the acquisition remainder and the step ratio
    logic signed [11:0] phe_limited, factor_a;
    logic [9:0]         factor_b;
    assign phe_limited = (phe_s3 > 22'sh007FF0) ? 12'sh7FF : (phe_s3 < -22'sh008000) ? -12'sh800
                       : 12'(phe_s3 >>> 4);

    logic [2:0]         mode_s4, mode_s5, from_s4, from_s5;
    logic               valid_s4, valid_s5, handoff_s4, handoff_s5;
    logic [1:0]         window_now, window_delay, window_step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            raise      <= HALF_CODE;
            offset     <= '0;
            pvt_carry  <= '0;
            pvt        <= 5'(PVT_CENTRE);
            acq        <= 6'(ACQ_CENTRE);
            acq_start  <= 6'(ACQ_CENTRE);
            last_mode  <= MODE_IDLE;
            mode_s4    <= MODE_IDLE;
            from_s4    <= MODE_IDLE;
            valid_s4   <= 1'b0;
            handoff_s4 <= 1'b0;
            factor_a   <= '0;
            factor_b   <= '0;
        end else begin
            last_mode  <= mode_s3;
            mode_s4    <= mode_s3;
            from_s4    <= last_mode;
            valid_s4   <= valid_s3;
            handoff_s4 <= handoff_s3;
            pvt_carry  <= 16'(carry_product >>> 6);

            if (handoff_s3 && mode_s3 == MODE_TRK && last_mode == MODE_ACQ) begin
                factor_a <= 12'(code_remainder(raise, ACQ_CENTRE, acq));
                factor_b <= step_ratio[9:0];
            end else begin
                factor_a <= phe_limited;
                factor_b <= n_trk[15:6];
            end

            if (handoff_s3) begin
                case (mode_s3)
                    MODE_PVT: begin
                        raise  <= ((16'(PVT_CENTRE) - 16'(pvt)) <<< 8) + HALF_CODE;
                        offset <= '0;
                        acq    <= 6'(ACQ_CENTRE);
                    end
                    MODE_ACQ: begin
                        if (last_mode == MODE_PVT) begin
                            offset <= pvt_carry;
                            raise  <= pvt_carry + HALF_CODE;
                            acq    <= code_of(14'((pvt_carry + HALF_CODE) >>> 8), ACQ_CENTRE, 63);
                        end else begin
                            offset <= (16'(ACQ_CENTRE) - 16'(acq)) <<< 8;
                            raise  <= ((16'(ACQ_CENTRE) - 16'(acq)) <<< 8) + HALF_CODE;
                        end
                    end
                    MODE_CAL:
                        acq_start <= acq;
                    MODE_TRK: begin
                        if (last_mode == MODE_IDLE) begin
                            pvt <= preset_pvt;
                            acq <= preset_acq;
                        end else if (last_mode == MODE_CAL) begin
                            acq <= acq_start;
                        end
                    end
                    default: ;
                endcase

            end else begin
                case (mode_s3)
                    MODE_PVT:
                        if (valid_s3) begin
                            raise <= 16'(pvt_sum >>> (6 + ALPHA_PVT_SHIFT));
                            pvt   <= 5'(code_of(14'(pvt_sum >>> (14 + ALPHA_PVT_SHIFT)), PVT_CENTRE, 31));
                        end
                    MODE_ACQ:
                        if (valid_s3) begin
                            raise <= 16'(acq_sum >>> (6 + ALPHA_ACQ_SHIFT));
                            acq   <= code_of(14'(acq_sum >>> (14 + ALPHA_ACQ_SHIFT)), ACQ_CENTRE, 63);
                        end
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
    end

    // ------------------------------------------------------------------------
    //  Integral product, stage 5
    // ------------------------------------------------------------------------

    logic signed [22:0] integral_product;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral_product <= '0;
            mode_s5          <= MODE_IDLE;
            from_s5          <= MODE_IDLE;
            valid_s5         <= 1'b0;
            handoff_s5       <= 1'b0;
        end else begin
            integral_product <= factor_a * $signed({1'b0, factor_b});
            mode_s5          <= mode_s4;
            from_s5          <= from_s4;
            valid_s5         <= valid_s4;
            handoff_s5       <= handoff_s4;
        end
    end

    // ------------------------------------------------------------------------
    //  Integrator and tracking window, stage 6
    // ------------------------------------------------------------------------
    // Acquisition moves are decided on the integrator alone: at 12 cells the
    // acquisition code rises one step and the integrator drops the measured
    // step ratio, at 4 cells the reverse. The code moves two clocks later,
    // together with the first modulator output that carries the new value.
    // The integral step is the product, 2^-12 cells, times 2^-rho.

    logic signed [27:0] integral_step;
    logic signed [22:0] window_shift, integrator_next, integrator_start;
    logic [20:0]        ratio_cells;

    assign ratio_cells      = 21'({5'b0, step_ratio} << 10);
    assign integral_step    = (28'(integral_product) <<< 4) >>> rho_shift;
    assign integrator_start = 23'($signed({2'b0, CENTRE})) - (integral_product <<< 2);

    always_comb begin
        window_now   = 2'b00;
        window_shift = '0;
        if (integrator >= WINDOW_TOP && acq != 6'd63) begin
            window_now   = 2'b01;
            window_shift = -$signed({2'b0, ratio_cells});
        end else if (integrator < WINDOW_LOW && acq != 6'd0) begin
            window_now   = 2'b11;
            window_shift = $signed({2'b0, ratio_cells});
        end
        integrator_next = $signed({2'b0, integrator}) + window_shift - (valid_s5 ? 23'(integral_step) : 23'sd0);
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
            integrator   <= CENTRE;
            window_delay <= '0;
            window_step  <= '0;
        end else begin
            window_delay <= '0;
            window_step  <= window_delay;
            if (mode_s5 == MODE_TRK) begin
                if (handoff_s5) begin
                    case (from_s5)
                        MODE_IDLE: integrator <= {1'b0, preset_trk, 4'b0};
                        MODE_CAL:  integrator <= cal_ok ? cal_integrator : CENTRE;
                        default:   integrator <= cells_of(integrator_start);
                    endcase
                end else begin
                    integrator   <= cells_of(integrator_next);
                    window_delay <= window_now;
                end
            end
        end
    end

endmodule
