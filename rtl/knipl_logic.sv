// ============================================================================
//  knipl_logic.sv         KNIPL loop logic, CKR domain
// ============================================================================

module knipl_logic #(
    parameter logic [15:0] N_PVT           = 16'd603,    // codes per reference frequency, 10.6, dco bench at tt
    parameter logic [15:0] N_ACQ           = 16'd8678,
    parameter logic [15:0] N_TRK           = 16'd34944,
    parameter logic [15:0] STEP_RATIO      = 16'd256,    // gain calibration will measure it, 10.6
    parameter int          DWELL_PVT       = 64,
    parameter int          DWELL_ACQ       = 128,
    parameter int          ALPHA_PVT_SHIFT = 2,
    parameter int          ALPHA_ACQ_SHIFT = 4,
    parameter int          ALPHA_TRK_TIMES = 3,
    parameter int          ALPHA_TRK_SHIFT = 6,
    parameter int          RHO_SHIFT       = 11
) (
    input  logic        ckr,
    input  logic        rst_n,
    input  logic [20:0] fcw,
    input  logic [87:0] q,
    input  logic [5:0]  count_rise,
    input  logic [5:0]  count_fall,
    input  logic        preset_en,
    input  logic [4:0]  preset_pvt,
    input  logic [5:0]  preset_acq,
    input  logic [15:0] preset_trk,
    output logic [4:0]  pvt,
    output logic [5:0]  acq,
    output logic [15:0] trk,
    output logic        arm,
    output logic        en,
    output logic [1:0]  gear,
    output logic [15:0] phase_error
);

    // ------------------------------------------------------------------------
    //  Input capture
    // ------------------------------------------------------------------------
    // The TDC code and the counts are captured on the falling CKR edge, half
    // a reference period after FREF, where they are stable.

    logic [87:0] q_q;
    logic [5:0]  count_rise_q, count_fall_q;
    logic        captured;

    always_ff @(negedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            q_q          <= '0;
            count_rise_q <= '0;
            count_fall_q <= '0;
            captured     <= 1'b0;
        end else begin
            q_q          <= q;
            count_rise_q <= count_rise;
            count_fall_q <= count_fall;
            captured     <= 1'b1;
        end
    end

    // TDC enable, high from reset on
    assign arm = 1'b1;

    // ------------------------------------------------------------------------
    //  Phase measurement
    // ------------------------------------------------------------------------

    logic [1:0]         quadrant;
    logic [16:0]        eps;
    logic               edges_ok;
    logic [16:0]        period;
    logic               decoded;

    tdc_decode u_decode (
        .clk      (ckr),
        .rst_n    (rst_n),
        .q        (q_q),
        .captured (captured),
        .quadrant (quadrant),
        .edges_ok (edges_ok),
        .eps      (eps),
        .period   (period)
    );

    // the edge search of a capture is registered one rising edge later
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n)
            decoded <= 1'b0;
        else
            decoded <= captured;
    end

    logic [1:0]         gear_now;
    logic               start, to_acq, to_trk, restart;
    logic [21:0]        phv, phr, phv_q, phr_q;
    logic signed [21:0] phe, phe_q;
    logic               check_fail, check_fail_q;

    phase_detect u_phase (
        .clk          (ckr),
        .rst_n        (rst_n),
        .captured     (captured),
        .quadrant     (quadrant),
        .count_rise   (count_rise_q),
        .count_fall   (count_fall_q),
        .update       (decoded),
        .wide_check   (gear_now == 2'd1),
        .restart      (restart),
        .fcw          (fcw),
        .eps          (eps),
        .edges_ok     (edges_ok),
        .phv          (phv),
        .phr          (phr),
        .phe          (phe),
        .check_fail   (check_fail),
        .phv_q        (phv_q),
        .phr_q        (phr_q),
        .phe_q        (phe_q),
        .check_fail_q (check_fail_q)
    );

    assign phase_error = phe_q[21:6];

    // ------------------------------------------------------------------------
    //  Gears
    // ------------------------------------------------------------------------

    sequencer #(
        .DWELL_PVT (DWELL_PVT),
        .DWELL_ACQ (DWELL_ACQ)
    ) u_sequencer (
        .clk       (ckr),
        .rst_n     (rst_n),
        .update    (decoded),
        .preset_en (preset_en),
        .gear      (gear),
        .gear_now  (gear_now),
        .start     (start),
        .to_acq    (to_acq),
        .to_trk    (to_trk),
        .restart   (restart),
        .en        (en)
    );

    // ------------------------------------------------------------------------
    //  Filter and banks
    // ------------------------------------------------------------------------

    logic [4:0]  pvt_code;
    logic [5:0]  acq_code;
    logic [20:0] trk_value, integrator;
    logic        trk_step;

    loop_filter #(
        .N_PVT           (N_PVT),
        .N_ACQ           (N_ACQ),
        .N_TRK           (N_TRK),
        .STEP_RATIO      (STEP_RATIO),
        .ALPHA_PVT_SHIFT (ALPHA_PVT_SHIFT),
        .ALPHA_ACQ_SHIFT (ALPHA_ACQ_SHIFT),
        .ALPHA_TRK_TIMES (ALPHA_TRK_TIMES),
        .ALPHA_TRK_SHIFT (ALPHA_TRK_SHIFT),
        .RHO_SHIFT       (RHO_SHIFT)
    ) u_filter (
        .clk        (ckr),
        .rst_n      (rst_n),
        .update     (decoded),
        .gear       (gear),
        .gear_now   (gear_now),
        .start      (start),
        .to_acq     (to_acq),
        .to_trk     (to_trk),
        .hold       (check_fail),
        .phe        (phe),
        .preset_en  (preset_en),
        .preset_pvt (preset_pvt),
        .preset_acq (preset_acq),
        .preset_trk (preset_trk),
        .pvt        (pvt_code),
        .acq        (acq_code),
        .trk_value  (trk_value),
        .trk_step   (trk_step),
        .integrator (integrator)
    );

    logic [4:0]  trk_count;
    logic [15:0] trk_cells;

    dsm2 u_dsm (
        .clk   (ckr),
        .rst_n (rst_n),
        .run   (gear_now == 2'd3),
        .step  (trk_step),
        .value (trk_value),
        .count (trk_count),
        .cells (trk_cells)
    );

    // ------------------------------------------------------------------------
    //  Bank outputs
    // ------------------------------------------------------------------------
    // A preset start shows the preset codes from reset on, so that the
    // oscillator keeps its preset frequency before the first processed edge.

    logic        show_preset;
    logic [15:0] preset_cells;

    assign show_preset = preset_en && (gear == 2'd0);

    always_comb begin
        for (int k = 0; k < 16; k++)
            preset_cells[k] = (5'(k) < 5'(preset_trk >> 12));
    end

    assign pvt = show_preset ? preset_pvt   : pvt_code;
    assign acq = show_preset ? preset_acq   : acq_code;
    assign trk = show_preset ? preset_cells : trk_cells;

endmodule
