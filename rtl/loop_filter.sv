// ============================================================================
//  loop_filter.sv         Gear-shifted loop filter and bank codes
// ============================================================================

module loop_filter #(
    // oscillator gain normalisation, codes per reference frequency, 10.6
    // Nominal values from the dco bench at tt, 27 C, until gain calibration.
    parameter logic [15:0] N_PVT      = 16'd603,    //   9.42
    parameter logic [15:0] N_ACQ      = 16'd8678,   // 135.6
    parameter logic [15:0] N_TRK      = 16'd34944,  // 546.0
    // acquisition step over tracking step, 10.6
    parameter logic [15:0] STEP_RATIO = 16'd256,    //   4.0
    // coefficients
    parameter int ALPHA_PVT_SHIFT = 2,              // 2^-2
    parameter int ALPHA_ACQ_SHIFT = 4,              // 2^-4
    parameter int ALPHA_TRK_TIMES = 3,              // 3 * 2^-6
    parameter int ALPHA_TRK_SHIFT = 6,
    parameter int RHO_SHIFT       = 11              // 2^-11, at least the alpha shift
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               update,        // a decoded capture is processed this cycle
    input  logic [1:0]         gear,          // registered gear
    input  logic [1:0]         gear_now,      // gear of this cycle's computation
    input  logic               start,
    input  logic               to_acq,
    input  logic               to_trk,
    input  logic               hold,          // count-step check failed
    input  logic signed [21:0] phe,           // 6.16 periods, unused in a restart cycle
    input  logic               preset_en,
    input  logic [4:0]         preset_pvt,
    input  logic [5:0]         preset_acq,
    input  logic [15:0]        preset_trk,    // 4.12 cells
    output logic [4:0]         pvt,
    output logic [5:0]         acq,
    output logic [20:0]        trk_value,     // 5.16 cells, to the modulator in this cycle
    output logic               trk_step,      // the modulator steps in this cycle
    output logic [20:0]        integrator     // 5.16 cells
);

    // ------------------------------------------------------------------------
    //  Pipeline
    // ------------------------------------------------------------------------
    // The coefficients assume exactly two reference cycles from a FREF edge to
    // the banks. The TDC code and the counts of FREF edge n are captured on the
    // falling CKR edge after it, the edge search is registered on the next
    // rising edge, and the phase error, this filter, the bank codes and the
    // modulator share the following cycle up to the rising edge after that.
    // Only the edge search fits in the half cycle at the slow corner.

    localparam logic [1:0] GEAR_PVT = 2'd1;
    localparam logic [1:0] GEAR_ACQ = 2'd2;
    localparam logic [1:0] GEAR_TRK = 2'd3;

    localparam logic signed [27:0] ONE         = 28'sh0010000;
    localparam logic signed [27:0] HALF        = 28'sh0008000;
    localparam logic signed [27:0] CELLS_MAX   = 28'sh0100000;   // 16 cells
    localparam logic signed [27:0] WINDOW_LOW  = 28'sh0050000;   // 5 cells
    localparam logic signed [27:0] WINDOW_HIGH = 28'sh00C0000;   // integer part above 11
    localparam logic signed [27:0] TRK_CENTRE  = 28'sh0080000;   // 8 cells
    localparam int                 PVT_CENTRE  = 16;
    localparam int                 ACQ_CENTRE  = 32;
    localparam int                 PVT_MAX     = 31;
    localparam int                 ACQ_MAX     = 63;

    // PVT remainder in acquisition codes, 10.6
    localparam logic [15:0] PVT_TO_ACQ = 16'((32'(N_ACQ) * 64) / 32'(N_PVT));

    // tracking value and integrator gains, in units of 2^-(6 + RHO_SHIFT)
    localparam int TRK_VALUE_GAIN = int'(N_TRK) * (ALPHA_TRK_TIMES * (1 << (RHO_SHIFT - ALPHA_TRK_SHIFT)) + 1);
    localparam int TRK_INTEG_GAIN = int'(N_TRK);

    // ------------------------------------------------------------------------
    //  Fixed-point helpers, 16 fraction bits
    // ------------------------------------------------------------------------

    function automatic logic signed [27:0] saturate(input logic signed [47:0] wide);
        if (wide > 48'sh000007FFFFFF)
            return 28'sh7FFFFFF;
        else if (wide < -48'sh000008000000)
            return -28'sh8000000;
        else
            return 28'(wide);
    endfunction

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
        logic signed [44:0] product;
        product = x * $signed({1'b0, factor});
        return saturate(48'(product >>> 6));
    endfunction

    // ------------------------------------------------------------------------
    //  Gain normaliser
    // ------------------------------------------------------------------------
    // The filter works in reference frequencies (alpha * PHE), and the
    // multiply by the bank's codes per reference frequency turns that into
    // codes. Each gear has its own constant product, so that no multiplier
    // waits for the gear select.

    logic signed [47:0] pvt_raise, acq_raise, trk_value_drop, trk_integ_drop;

    always_comb begin
        pvt_raise      = (48'(phe) * $signed({1'b0, N_PVT})) >>> (6 + ALPHA_PVT_SHIFT);
        acq_raise      = (48'(phe) * $signed({1'b0, N_ACQ})) >>> (6 + ALPHA_ACQ_SHIFT);
        trk_value_drop = (48'(phe) * 48'(TRK_VALUE_GAIN)) >>> (6 + RHO_SHIFT);
        trk_integ_drop = (48'(phe) * 48'(TRK_INTEG_GAIN)) >>> (6 + RHO_SHIFT);
    end

    // ------------------------------------------------------------------------
    //  Filter
    // ------------------------------------------------------------------------

    logic signed [27:0] raise_q;        // PVT or acquisition raise, codes
    logic signed [27:0] offset_q;       // acquisition offset carried from PVT
    logic signed [27:0] integ_q;        // tracking integrator, cells
    logic [4:0]         pvt_q;
    logic [5:0]         acq_q;

    // integer window on the integrator as it stands, one acquisition step moves R cells
    logic signed [27:0] window_shift, integ_base;
    logic signed [1:0]  acq_step;

    always_comb begin
        window_shift = '0;
        acq_step     = 2'sd0;
        if (integ_q >= WINDOW_HIGH && acq_q < 6'(ACQ_MAX)) begin
            window_shift = -scale(ONE, STEP_RATIO);
            acq_step     = 2'sd1;
        end else if (integ_q < WINDOW_LOW && acq_q > 6'd0) begin
            window_shift = scale(ONE, STEP_RATIO);
            acq_step     = -2'sd1;
        end
        integ_base = integ_q + window_shift;
    end

    logic signed [27:0] raise_next, offset_next, integ_next, value_next;
    logic [4:0]         pvt_next;
    logic [5:0]         acq_next;

    always_comb begin
        raise_next  = raise_q;
        offset_next = offset_q;
        integ_next  = integ_q;
        value_next  = TRK_CENTRE;
        pvt_next    = pvt_q;
        acq_next    = acq_q;

        if (start && preset_en) begin
            integ_next = limit(28'({preset_trk, 4'b0}), '0, CELLS_MAX);
            value_next = integ_next;
            pvt_next   = preset_pvt;
            acq_next   = preset_acq;

        end else if (start) begin
            // the PVT gear starts at the centre codes

        end else if (to_acq) begin
            // the PVT bank keeps its last code, and PHE is zero in this cycle
            offset_next = scale(remainder_of(raise_q, PVT_CENTRE, {1'b0, pvt_q}), PVT_TO_ACQ);
            raise_next  = offset_next;
            acq_next    = code_of(raise_next, ACQ_CENTRE, ACQ_MAX);

        end else if (to_trk) begin
            // more tracking cells lower the frequency
            integ_next = limit(TRK_CENTRE - scale(remainder_of(raise_q, ACQ_CENTRE, acq_q), STEP_RATIO),
                               '0, CELLS_MAX);
            value_next = integ_next;

        end else begin
            case (gear_now)
                GEAR_PVT: begin
                    raise_next = saturate(pvt_raise);
                    pvt_next   = 5'(code_of(raise_next, PVT_CENTRE, PVT_MAX));
                end
                GEAR_ACQ: begin
                    raise_next = saturate(48'(offset_q) + acq_raise);
                    acq_next   = code_of(raise_next, ACQ_CENTRE, ACQ_MAX);
                end
                GEAR_TRK: begin
                    integ_next = limit(saturate(48'(integ_base) - trk_integ_drop), '0, CELLS_MAX);
                    value_next = limit(saturate(48'(integ_base) - trk_value_drop), '0, CELLS_MAX);
                    acq_next   = 6'(7'(acq_q) + 7'(acq_step));
                end
                default: ;
            endcase
        end
    end

    logic keep;
    assign keep = hold & ~(start | to_acq | to_trk);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            raise_q  <= '0;
            offset_q <= '0;
            integ_q  <= TRK_CENTRE;
            pvt_q    <= 5'(PVT_CENTRE);
            acq_q    <= 6'(ACQ_CENTRE);
        end else if (update && !keep) begin
            raise_q  <= raise_next;
            offset_q <= offset_next;
            integ_q  <= integ_next;
            pvt_q    <= pvt_next;
            acq_q    <= acq_next;
        end
    end

    assign pvt        = pvt_q;
    assign acq        = acq_q;
    assign trk_value  = (gear_now == GEAR_TRK) ? value_next[20:0] : TRK_CENTRE[20:0];
    assign trk_step   = update & ~keep & (gear_now == GEAR_TRK);
    assign integrator = integ_q[20:0];

endmodule
