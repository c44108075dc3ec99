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

    localparam logic signed [27:0] ONE        = 28'sh0010000;
    localparam logic signed [27:0] HALF       = 28'sh0008000;
    localparam logic [20:0]        CELLS_MAX  = 21'h100000;     // 16 cells
    localparam logic [20:0]        CENTRE     = 21'h080000;     // 8 cells
    localparam logic [20:0]        WINDOW_LOW = 21'h040000;     // 4 cells
    localparam logic [20:0]        WINDOW_TOP = 21'h0C0000;     // 12 cells
    localparam int                 PVT_CENTRE = 16;
    localparam int                 ACQ_CENTRE = 32;

    // PVT remainder in acquisition codes, 10.6
    localparam logic [15:0] PVT_TO_ACQ = 16'((32'(N_ACQ) * 64) / 32'(N_PVT));

    // ------------------------------------------------------------------------
    //  Fixed-point helpers, 16 fraction bits
    // ------------------------------------------------------------------------

    function automatic logic signed [27:0] limit(input logic signed [27:0] value,
                                                 input logic signed [27:0] low,
                                                 input logic signed [27:0] high);
        if (value < low)
            return low;
        else if (value > high)
            return high;
        else
            return value;
    endfunction

    // bank code for a frequency raise of x codes, nearest, clamped
    function automatic logic [5:0] code_of(input logic signed [27:0] x, input int centre, input int top);
        logic signed [27:0] rounded;
        logic signed [13:0] code;
        rounded = (x + HALF) >>> 16;
        code    = 14'(centre) - 14'(rounded);
        if (code < 0)
            return 6'd0;
        else if (code > 14'(top))
            return 6'(top);
        else
            return 6'(code);
    endfunction

    // part of x that the code could not express, within one step
    function automatic logic signed [27:0] remainder_of(input logic signed [27:0] x, input int centre,
                                                        input logic [5:0] code);
        logic signed [27:0] expressed;
        expressed = (28'(centre) - 28'(code)) <<< 16;
        return limit(x - expressed, -ONE, ONE);
    endfunction

    function automatic logic signed [27:0] scale(input logic signed [27:0] x, input logic [15:0] factor);
        logic signed [44:0] wide;
        wide = x * $signed({1'b0, factor});
        return 28'(limit(28'(wide >>> 6), -28'sh4000000, 28'sh3FFFFFF));
    endfunction

    // sum of the three gain terms applied to a value in 1/16 steps
    function automatic logic signed [27:0] apply_terms(input logic [3*TERM_BITS-1:0] set,
                                                       input logic [11:0] value);
        logic signed [27:0] total;
        total = '0;
        for (int t = 0; t < 3; t++) begin
            logic [TERM_BITS-1:0] term;
            logic signed [27:0]   shifted;
            term    = set[t*TERM_BITS +: TERM_BITS];
            shifted = $signed({16'b0, value}) <<< term[3:0];
            if (term[5])
                total = term[4] ? total - shifted : total + shifted;
        end
        return total;
    endfunction

    // ------------------------------------------------------------------------
    //  Proportional path, reference edge times the gain
    // ------------------------------------------------------------------------
    // The gain G is alpha / K over the period in steps, so that the
    // proportional term is G (edge - rise) cells. G times the edge is formed
    // a clock ahead, for both choices of the period that the rise may lie in.

    logic [3*TERM_BITS-1:0] terms_s1;
    logic signed [26:0]     edge_gain, edge_gain_wrapped;
    logic [11:0]            period_steps;
    logic                   up_c;

    assign period_steps = period[15:4];
    assign up_c         = (period_steps - {1'b0, product}) <= {1'b0, period_steps[11:1]};

    always_ff @(posedge clk) begin
        edge_gain         <= 27'(28'(gain_edge) - apply_terms(terms, {1'b0, product}));
        edge_gain_wrapped <= 27'(28'(up_c ? gain_edge_up : gain_edge_down) - apply_terms(terms, {1'b0, product}));
        terms_s1          <= terms;
    end

    // ------------------------------------------------------------------------
    //  Proportional path, stage 2
    // ------------------------------------------------------------------------

    logic [11:0]        rise_time;
    logic               wrapped;
    logic signed [26:0] x_s2;

    assign rise_time = {1'b0, rise, 4'b0} - 12'd8;
    assign wrapped   = wrap_up_s1 ? (rise_time > wrap_s1) : (rise_time < wrap_s1);

    always_ff @(posedge clk)
        x_s2 <= 27'($signed({7'b0, integrator}) + 28'(wrapped ? edge_gain_wrapped : edge_gain)
                    - apply_terms(terms_s1, {1'b0, rise, 4'b0}));

    // ------------------------------------------------------------------------
    //  Modulator input, stage 3
    // ------------------------------------------------------------------------
    // Held and stale words pass the integrator. The first three words after
    // a handoff into tracking keep the last input, because the integrator's
    // start value reaches its register only with the handoff word's stage 5.

    logic signed [26:0] x_held;
    logic [1:0]         entry_left;
    logic               entry_keep;

    assign entry_keep = (handoff_s2 && mode_s2 == MODE_TRK) || entry_left != 2'd0;

    always_comb begin
        case (mode_s2)
            MODE_TRK:    dsm_value = entry_keep               ? x_held
                                   : (valid_s2 && index_s2 == 3'd7) ? x_s2
                                   :                            $signed({6'b0, integrator});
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
                entry_left <= 2'd2;
            else if (entry_left != 2'd0)
                entry_left <= entry_left - 2'd1;
        end
    end

    // ------------------------------------------------------------------------
    //  Proportional gears and handoffs, stage 4
    // ------------------------------------------------------------------------

    logic signed [27:0] raise;          // PVT or acquisition raise, codes
    logic signed [27:0] offset;         // acquisition offset carried from PVT
    logic [5:0]         acq_start;      // acquisition code when calibration began
    logic [2:0]         last_mode;      // mode of the word before, at stage 4
    logic signed [27:0] pvt_raise, acq_raise;
    logic signed [49:0] pvt_product, acq_product;

    assign pvt_product = phe_s3 * $signed({1'b0, N_PVT});
    assign acq_product = phe_s3 * $signed({1'b0, N_ACQ});
    assign pvt_raise   = 28'(limit(28'(pvt_product >>> (6 + ALPHA_PVT_SHIFT)), -28'sh0400000, 28'sh03FFFFF));
    assign acq_raise   = 28'(limit(28'(acq_product >>> (6 + ALPHA_ACQ_SHIFT)), -28'sh0400000, 28'sh03FFFFF));

    // integrator start from the acquisition remainder
    logic signed [27:0] acq_remainder, trk_start;
    assign acq_remainder = remainder_of(raise, ACQ_CENTRE, acq);
    assign trk_start     = limit(28'($signed({7'b0, CENTRE})) - scale(acq_remainder, step_ratio),
                                 '0, 28'($signed({7'b0, CELLS_MAX})));

    // integral step, the phase error saturated to half a period
    logic signed [16:0] phe_limited;
    logic signed [33:0] integral_product;
    assign phe_limited = (phe_s3 > 22'sh007FFF) ? 17'sh07FFF : (phe_s3 < -22'sh008000) ? -17'sh08000
                       : 17'(phe_s3);

    logic [2:0]         mode_s4;
    logic               valid_s4, handoff_s4;
    logic [20:0]        trk_start_s4;
    logic [1:0]         window_now, window_delay, window_step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            raise            <= '0;
            offset           <= '0;
            pvt              <= 5'(PVT_CENTRE);
            acq              <= 6'(ACQ_CENTRE);
            acq_start        <= 6'(ACQ_CENTRE);
            last_mode        <= MODE_IDLE;
            mode_s4          <= MODE_IDLE;
            valid_s4         <= 1'b0;
            handoff_s4       <= 1'b0;
            trk_start_s4     <= CENTRE;
            integral_product <= '0;
        end else begin
            last_mode        <= mode_s3;
            mode_s4          <= mode_s3;
            valid_s4         <= valid_s3;
            handoff_s4       <= handoff_s3;
            integral_product <= phe_limited * $signed({1'b0, n_trk});

            if (handoff_s3) begin
                case (mode_s3)
                    MODE_PVT: begin
                        raise  <= (28'(PVT_CENTRE) - 28'(pvt)) <<< 16;
                        offset <= '0;
                        acq    <= 6'(ACQ_CENTRE);
                    end
                    MODE_ACQ: begin
                        if (last_mode == MODE_PVT) begin
                            offset <= scale(remainder_of(raise, PVT_CENTRE, {1'b0, pvt}), PVT_TO_ACQ);
                            raise  <= scale(remainder_of(raise, PVT_CENTRE, {1'b0, pvt}), PVT_TO_ACQ);
                            acq    <= code_of(scale(remainder_of(raise, PVT_CENTRE, {1'b0, pvt}), PVT_TO_ACQ),
                                              ACQ_CENTRE, 63);
                        end else begin
                            offset <= (28'(ACQ_CENTRE) - 28'(acq)) <<< 16;
                            raise  <= (28'(ACQ_CENTRE) - 28'(acq)) <<< 16;
                        end
                    end
                    MODE_CAL:
                        acq_start <= acq;
                    MODE_TRK: begin
                        if (last_mode == MODE_IDLE) begin
                            pvt          <= preset_pvt;
                            acq          <= preset_acq;
                            trk_start_s4 <= {1'b0, preset_trk, 4'b0};
                        end else if (last_mode == MODE_CAL) begin
                            acq          <= acq_start;
                            trk_start_s4 <= cal_ok ? cal_integrator : CENTRE;
                        end else begin
                            trk_start_s4 <= 21'(trk_start);
                        end
                    end
                    default: ;
                endcase

            end else begin
                case (mode_s3)
                    MODE_PVT:
                        if (valid_s3) begin
                            raise <= pvt_raise;
                            pvt   <= 5'(code_of(pvt_raise, PVT_CENTRE, 31));
                        end
                    MODE_ACQ:
                        if (valid_s3) begin
                            raise <= offset + acq_raise;
                            acq   <= code_of(offset + acq_raise, ACQ_CENTRE, 63);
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
    //  Integrator and tracking window, stage 5
    // ------------------------------------------------------------------------
    // Acquisition moves are decided on the integrator alone: at 12 cells the
    // acquisition code rises one step and the integrator drops the measured
    // step ratio, at 4 cells the reverse. The code moves two clocks later,
    // together with the first modulator output that carries the new value.

    logic signed [27:0] integral_step, window_shift, integrator_next;
    logic [20:0]        ratio_cells;

    assign ratio_cells   = 21'({5'b0, step_ratio} << 10);
    assign integral_step = 28'(integral_product >>> (6 + rho_shift));

    always_comb begin
        window_now   = 2'b00;
        window_shift = '0;
        if (integrator >= WINDOW_TOP && acq != 6'd63) begin
            window_now   = 2'b01;
            window_shift = -$signed({7'b0, ratio_cells});
        end else if (integrator < WINDOW_LOW && acq != 6'd0) begin
            window_now   = 2'b11;
            window_shift = $signed({7'b0, ratio_cells});
        end
        integrator_next = $signed({7'b0, integrator}) + window_shift - (valid_s4 ? integral_step : 28'sd0);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator   <= CENTRE;
            window_delay <= '0;
            window_step  <= '0;
        end else begin
            window_delay <= '0;
            window_step  <= window_delay;
            if (mode_s4 == MODE_TRK) begin
                if (handoff_s4) begin
                    integrator <= trk_start_s4;
                end else begin
                    integrator   <= 21'(limit(integrator_next, '0, 28'($signed({7'b0, CELLS_MAX}))));
                    window_delay <= window_now;
                end
            end
        end
    end

endmodule
