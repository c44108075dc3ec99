// ============================================================================
//  gain_cal.sv            Tracking step and acquisition ratio calibration
// ============================================================================

module gain_cal #(
    // nominal gains, kept after a failed calibration, from the tracking cell
    // and the mean acquisition step of the model bench's tt plant at 2.0 GHz
    parameter logic [15:0] N_TRK      = 16'd33302,    // 520.3 cells per reference frequency, 192.2 kHz
    parameter logic [15:0] STEP_RATIO = 16'd294,      // 4.60 tracking steps
    parameter logic [4:0]  CELLS_LOW  = 5'd4,
    parameter logic [4:0]  CELLS_HIGH = 5'd12
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,          // handoff into calibration
    input  logic               active,         // the calibration gear holds
    input  logic               sample,         // a valid calibration word
    input  logic               lost,           // a calibration word that is not valid
    input  logic signed [21:0] phe,            // 6.16 periods
    output logic [4:0]         cells,          // tracking cells to switch in
    output logic               acq_up,         // acquisition code one step up
    output logic               done,           // pulse
    output logic               ok,             // the last calibration succeeded
    output logic               failed,         // the last calibration failed
    output logic [15:0]        n_trk,          // 10.6, nominal unless ok
    output logic [15:0]        step_ratio,     // 10.6, nominal unless ok
    output logic [20:0]        integrator      // 5.16 cells that cancel the frequency error
);

    // ------------------------------------------------------------------------
    //  Measurement
    // ------------------------------------------------------------------------
    // Four settings, each for 72 valid words: tracking cells at 4, at 12 and
    // at 4 again, then 4 with the acquisition code one step up. The first 8
    // words settle the pipeline and the bank. The phase error's slope is the
    // frequency error, taken as the sum of words 56 to 71 less the sum of
    // words 8 to 23, which is 768 times the slope per word. Blocks of 16
    // words average the pattern that the TDC's quantisation repeats at a
    // fractional FCW. Errors are taken in 2^-12 periods. A word that is not
    // valid, as after a reference gap, starts the setting again, because the
    // logic restarts its reference phase and the slope would take the jump.
    // The fourth such restart fails the calibration, so that a loop whose
    // words keep failing still leaves the gear.

    localparam int SETTLE = 8;
    localparam int BLOCK  = 16;
    localparam int SPAN   = 72;

    // 8 cells of a step that is 0.53 to 2 times nominal, 8 * 768 * 2^12 / N
    localparam logic signed [23:0] DELTA_LOW  = 24'sd25633;    // N = 981.8
    localparam logic signed [23:0] DELTA_HIGH = 24'sd96728;    // N = 260.2

    localparam logic [2:0] STATE_IDLE    = 3'd0;
    localparam logic [2:0] STATE_MEASURE = 3'd1;
    localparam logic [2:0] STATE_PREPARE = 3'd2;
    localparam logic [2:0] STATE_CHECK   = 3'd3;
    localparam logic [2:0] STATE_DIVIDE  = 3'd4;
    localparam logic [2:0] STATE_STORE   = 3'd5;
    localparam logic [2:0] STATE_FINISH  = 3'd6;

    logic [2:0]         state;
    logic [1:0]         setting;
    logic [6:0]         word;
    logic [1:0]         retries;        // settings started again in this calibration
    logic signed [22:0] difference;
    logic signed [22:0] slope [4];
    logic signed [17:0] error;

    assign error  = phe[21:4];
    assign cells  = (setting == 2'd1) ? CELLS_HIGH : CELLS_LOW;
    assign acq_up = (setting == 2'd3);

    // ------------------------------------------------------------------------
    //  Checks and divisions
    // ------------------------------------------------------------------------
    // A step of the wrong sign or outside 0.53 to 2 times nominal, a repeat
    // that moved by more than a quarter of the step, or an acquisition ratio
    // outside 1.5 to 8 fails, and the nominal gains stay. The differences
    // are registered before they are checked and divided.

    logic signed [23:0] delta, acq_delta;
    logic [23:0]        drift, repeat_size;
    logic               repeat_negative;

    logic plausible;
    assign plausible = (delta >= DELTA_LOW) && (delta <= DELTA_HIGH)
                       && (drift <= 24'(delta >>> 2)) && (acq_delta > 0);

    // restoring divider, 18 quotient bits
    logic [1:0]  division;
    logic [4:0]  bit_count;
    logic [16:0] divisor;
    logic [34:0] numerator;
    logic [17:0] partial;
    logic [17:0] quotient;
    logic        overflow;

    logic [17:0] partial_trial, partial_less;
    logic        fits;
    assign partial_trial = {partial[16:0], numerator[34]};
    assign partial_less  = partial_trial - {1'b0, divisor};
    assign fits          = partial_trial >= {1'b0, divisor};

    // N = 8 * 768 * 2^18 / delta in 2^-6, the ratio 2^9 times the
    // acquisition over the tracking step, and the cells that cancel the
    // error at 4 cells in 2^-8
    logic [34:0] numerator_next;
    always_comb begin
        case (division)
            2'd0:    numerator_next = 35'(acq_delta) << 9;
            default: numerator_next = 35'(repeat_size) << 11;
        endcase
    end

    logic [17:0] quotient_next;
    assign quotient_next = {quotient[16:0], fits};

    // cells that cancel the error at 4 cells, from the quotient in 2^-8 cells
    function automatic logic [20:0] start_cells(input logic negative, input logic too_large,
                                                input logic [17:0] shift);
        logic [22:0] change;
        change = (too_large || shift[17:12] != 6'b0) ? 23'h100000 : {3'b0, shift[11:0], 8'b0};
        if (negative)
            return (change >= 23'h0C0000) ? 21'h100000 : 21'(23'h040000 + change);
        else
            return (change >= 23'h040000) ? 21'h000000 : 21'(23'h040000 - change);
    endfunction

    logic [15:0] n_measured, ratio_measured;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= STATE_IDLE;
            retries        <= '0;
            setting        <= '0;
            word           <= '0;
            difference     <= '0;
            for (int k = 0; k < 4; k++)
                slope[k] <= '0;
            delta          <= '0;
            acq_delta      <= '0;
            drift          <= '0;
            repeat_size    <= '0;
            repeat_negative <= 1'b0;
            division       <= '0;
            bit_count      <= '0;
            divisor        <= '0;
            numerator      <= '0;
            partial        <= '0;
            quotient       <= '0;
            overflow       <= 1'b0;
            n_measured     <= N_TRK;
            ratio_measured <= STEP_RATIO;
            done           <= 1'b0;
            ok             <= 1'b0;
            failed         <= 1'b0;
            n_trk          <= N_TRK;
            step_ratio     <= STEP_RATIO;
            integrator     <= 21'h080000;
        end else begin
            done <= 1'b0;

            if (start) begin
                state   <= STATE_MEASURE;
                setting <= '0;
                word    <= '0;
                retries <= '0;
            end else if (!active) begin
                state   <= STATE_IDLE;
                setting <= '0;
            end else begin
                case (state)
                    STATE_MEASURE:
                        if (lost) begin
                            word <= '0;
                            if (word != '0 && retries == 2'd3) begin
                                state  <= STATE_FINISH;
                                failed <= 1'b1;
                                ok     <= 1'b0;
                            end else if (word != '0) begin
                                retries <= retries + 2'd1;
                            end
                        end else if (sample) begin
                            word <= word + 7'd1;
                            if (word == 7'(SETTLE))
                                difference <= -23'(error);
                            else if (word > 7'(SETTLE) && word < 7'(SETTLE + BLOCK))
                                difference <= difference - 23'(error);
                            else if (word >= 7'(SPAN - BLOCK))
                                difference <= difference + 23'(error);
                            if (word == 7'(SPAN - 1)) begin
                                slope[setting] <= difference + 23'(error);
                                word           <= '0;
                                setting        <= setting + 2'd1;
                                if (setting == 2'd3)
                                    state <= STATE_PREPARE;
                            end
                        end

                    STATE_PREPARE: begin
                        state           <= STATE_CHECK;
                        setting         <= '0;
                        delta           <= 24'(slope[1]) - 24'(slope[0]);
                        acq_delta       <= 24'(slope[3]) - 24'(slope[2]);
                        drift           <= (slope[2] < slope[0]) ? 24'(slope[0]) - 24'(slope[2])
                                                                 : 24'(slope[2]) - 24'(slope[0]);
                        repeat_size     <= slope[2][22] ? 24'(-slope[2]) : 24'(slope[2]);
                        repeat_negative <= slope[2][22];
                    end

                    STATE_CHECK: begin
                        if (plausible) begin
                            state     <= STATE_DIVIDE;
                            division  <= 2'd0;
                            bit_count <= 5'd17;
                            divisor   <= 17'(delta);
                            numerator <= 35'd3 << 29 << 17;
                            partial   <= 18'(35'd3 << 29 >> 18);
                            overflow  <= (35'd3 << 29 >> 18) >= 35'(delta);
                            quotient  <= '0;
                        end else begin
                            state  <= STATE_FINISH;
                            failed <= 1'b1;
                            ok     <= 1'b0;
                        end
                    end

                    STATE_DIVIDE: begin
                        partial   <= fits ? partial_less : partial_trial;
                        numerator <= numerator << 1;
                        quotient  <= quotient_next;
                        bit_count <= bit_count - 5'd1;
                        if (bit_count == 5'd0)
                            state <= STATE_STORE;
                    end

                    // each quotient is stored and checked a clock after its last bit
                    STATE_STORE: begin
                        case (division)
                            2'd0: n_measured <= (overflow || quotient > 18'hFFFF) ? 16'hFFFF : quotient[15:0];
                            2'd1: ratio_measured <= quotient[15:0];
                            default: ;
                        endcase
                        if (division == 2'd2) begin
                            state      <= STATE_FINISH;
                            integrator <= start_cells(repeat_negative, overflow, quotient);
                            failed     <= 1'b0;
                            ok         <= 1'b1;
                        end else if (division == 2'd1 && (overflow || quotient < 18'd96 || quotient > 18'd512)) begin
                            state  <= STATE_FINISH;
                            failed <= 1'b1;
                            ok     <= 1'b0;
                        end else begin
                            state     <= STATE_DIVIDE;
                            division  <= division + 2'd1;
                            bit_count <= 5'd17;
                            numerator <= numerator_next << 17;
                            partial   <= 18'(numerator_next >> 18);
                            overflow  <= (numerator_next >> 18) >= 35'(delta);
                            quotient  <= '0;
                        end
                    end

                    STATE_FINISH: begin
                        state      <= STATE_IDLE;
                        done       <= 1'b1;
                        n_trk      <= ok ? n_measured : N_TRK;
                        step_ratio <= ok ? ratio_measured : STEP_RATIO;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
