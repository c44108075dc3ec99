// ============================================================================
//  knipl_logic.sv         KNIPL loop logic
// ============================================================================

module knipl_logic #(
    parameter int STEPS = 88
) (
    // clocks and reset
    input  logic             ckr,
    input  logic             fref,
    input  logic             ckv32,
    input  logic             rst_n,

    // phase words
    input  logic [STEPS-1:0] q,
    input  logic [5:0]       count_rise,
    input  logic [5:0]       count_fall,

    // straps
    input  logic [20:0]      fcw,
    input  logic             preset_en,
    input  logic [4:0]       preset_pvt,
    input  logic [5:0]       preset_acq,
    input  logic [15:0]      preset_trk,

    // register port, FREF
    input  logic             reg_write,
    input  logic [3:0]       reg_address,
    input  logic [31:0]      reg_write_data,
    output logic [31:0]      reg_read_data,

    // banks and status
    output logic [4:0]       pvt,
    output logic [5:0]       acq,
    output logic [15:0]      trk,
    output logic             arm,
    output logic             en,
    output logic [1:0]       gear,
    output logic             locked,
    output logic [15:0]      phase_error
);

    // word modes
    localparam logic [2:0] MODE_IDLE   = 3'd0;
    localparam logic [2:0] MODE_PVT    = 3'd1;
    localparam logic [2:0] MODE_ACQ    = 3'd2;
    localparam logic [2:0] MODE_CAL    = 3'd3;
    localparam logic [2:0] MODE_TRK    = 3'd4;
    localparam logic [2:0] MODE_MANUAL = 3'd5;

    // ------------------------------------------------------------------------
    //  Clocks and resets
    // ------------------------------------------------------------------------
    // The loop runs on the falling CKR edge, half a reference period after
    // FREF, where the TDC and count words are stable. Each domain releases
    // its reset through its own synchroniser.

    logic loop_clock, loop_rst_n, fref_rst_n, ckv32_rst_n;

    assign loop_clock = ~ckr;

    synchroniser u_loop_reset  (.clk(loop_clock), .rst_n(rst_n), .data(1'b1), .synced(loop_rst_n));
    synchroniser u_fref_reset  (.clk(fref),       .rst_n(rst_n), .data(1'b1), .synced(fref_rst_n));
    synchroniser u_ckv32_reset (.clk(ckv32),      .rst_n(rst_n), .data(1'b1), .synced(ckv32_rst_n));

    // TDC enable, high from reset on
    assign arm = 1'b1;

    // ------------------------------------------------------------------------
    //  Registers and watchdog
    // ------------------------------------------------------------------------

    logic        fcw_load, cal_enable, override;
    logic [20:0] fcw_word;
    logic [7:0]  dwell_pvt, dwell_acq, alpha;
    logic [3:0]  integral_shift;
    logic [11:0] lock_limit, loss_limit;
    logic [4:0]  override_pvt, override_cells;
    logic [5:0]  override_acq;
    logic [23:0] loop_status;
    logic [15:0] n_trk, step_ratio;
    logic        gap, missing, outage_toggle, long_outage;
    logic [15:0] last_outage;

    regs u_regs (
        .fref           (fref),
        .fref_rst_n     (fref_rst_n),
        .fcw_strap      (fcw),
        .write          (reg_write),
        .address        (reg_address),
        .write_data     (reg_write_data),
        .read_data      (reg_read_data),
        .loop_status    (loop_status),
        .cal_n_trk      (n_trk),
        .cal_step_ratio (step_ratio),
        .missing        (missing),
        .long_outage    (long_outage),
        .outage_toggle  (outage_toggle),
        .last_outage    (last_outage),
        .clk            (loop_clock),
        .rst_n          (loop_rst_n),
        .fcw_load       (fcw_load),
        .fcw            (fcw_word),
        .cal_enable     (cal_enable),
        .dwell_pvt      (dwell_pvt),
        .dwell_acq      (dwell_acq),
        .alpha          (alpha),
        .integral_shift (integral_shift),
        .lock_limit     (lock_limit),
        .loss_limit     (loss_limit),
        .override       (override),
        .override_pvt   (override_pvt),
        .override_acq   (override_acq),
        .override_cells (override_cells)
    );

    watchdog u_watchdog (
        .clk           (loop_clock),
        .rst_n         (loop_rst_n),
        .gap           (gap),
        .ckv32         (ckv32),
        .ckv32_rst_n   (ckv32_rst_n),
        .missing       (missing),
        .outage_toggle (outage_toggle),
        .last_outage   (last_outage),
        .long_outage   (long_outage)
    );

    // ------------------------------------------------------------------------
    //  Phase measurement
    // ------------------------------------------------------------------------

    logic [6:0]  rise;
    logic [5:0]  count_rise_1, count_fall_1;
    logic [15:0] period, reciprocal, period_used, reciprocal_used;
    logic        period_moved;

    tdc_decode #(.STEPS(STEPS)) u_decode (
        .clk          (loop_clock),
        .rst_n        (loop_rst_n),
        .q            (q),
        .count_rise   (count_rise),
        .count_fall   (count_fall),
        .rise         (rise),
        .count_rise_1 (count_rise_1),
        .count_fall_1 (count_fall_1),
        .period       (period),
        .reciprocal   (reciprocal),
        .period_moved (period_moved)
    );

    logic [2:0]         mode_now, mode_next, mode_target;
    logic               handoff_pending, handoff_waiting, restart_taken, ready;
    logic [17:0]        terms;
    logic signed [26:0] gain_period;
    logic [26:0]        advance, retreat;
    logic [27:0]        restart_back, restart_forward;
    logic [2:0]         restart_wraps;
    logic [89:0]        check_bounds;
    logic               step_settled, pvt_close, restart_request;

    normaliser u_normaliser (
        .clk             (loop_clock),
        .rst_n           (loop_rst_n),
        .mode            (mode_target),
        .alpha           (alpha),
        .n_trk           (n_trk),
        .reciprocal      (reciprocal),
        .period          (period),
        .fcw_fraction    (fcw_word[15:0]),
        .period_used     (period_used),
        .reciprocal_used (reciprocal_used),
        .terms           (terms),
        .gain_period     (gain_period),
        .advance         (advance),
        .retreat         (retreat),
        .restart_back    (restart_back),
        .restart_forward (restart_forward),
        .restart_wraps   (restart_wraps),
        .check_bounds    (check_bounds),
        .ready           (ready)
    );

    logic signed [26:0] edge_gain, edge_gain_other;
    logic [11:0]        wrap_s1;
    logic               wrap_up_s1;
    logic signed [6:0]  whole_s2;
    logic [2:0]         mode_s3, index_s3, mode_s5;
    logic               restart_s3, valid_s3, handoff_s3, check_fail_s3;
    logic signed [21:0] phe_s5;
    logic [15:0]        phase_error_s5;
    logic               valid_s5, handoff_s5, check_fail_s5;

    // A PVT step that has reached the oscillator restarts the reference as
    // a gap does, unless a handoff waits to restart it or has just done so.
    assign restart_request = gap || (step_settled && !handoff_waiting && !handoff_s3);

    phase_detect #(.STEPS(STEPS)) u_phase (
        .clk             (loop_clock),
        .rst_n           (loop_rst_n),
        .fcw             (fcw_word),
        .period          (period_used),
        .reciprocal      (reciprocal_used),
        .advance         (advance),
        .retreat         (retreat),
        .restart_back    (restart_back),
        .restart_forward (restart_forward),
        .restart_wraps   (restart_wraps),
        .check_bounds    (check_bounds),
        .terms           (terms),
        .gain_period     (gain_period),
        .rise            (rise),
        .count_rise      (count_rise_1),
        .count_fall      (count_fall_1),
        .mode_now        (mode_now),
        .mode_next       (mode_next),
        .handoff_pending (handoff_pending),
        .handoff_waiting (handoff_waiting),
        .gap             (restart_request),
        .restart_taken   (restart_taken),
        .edge_gain       (edge_gain),
        .edge_gain_other (edge_gain_other),
        .wrap_s1         (wrap_s1),
        .wrap_up_s1      (wrap_up_s1),
        .whole_s2        (whole_s2),
        .mode_s3         (mode_s3),
        .restart_s3      (restart_s3),
        .index_s3        (index_s3),
        .valid_s3        (valid_s3),
        .handoff_s3      (handoff_s3),
        .check_fail_s3   (check_fail_s3),
        .phe_s5          (phe_s5),
        .phase_error_s5  (phase_error_s5),
        .mode_s5         (mode_s5),
        .valid_s5        (valid_s5),
        .handoff_s5      (handoff_s5),
        .check_fail_s5   (check_fail_s5)
    );

    // ------------------------------------------------------------------------
    //  Gears, calibration and lock
    // ------------------------------------------------------------------------

    logic cal_done, cal_ok, cal_failed, cal_acq_up, lost;
    logic [4:0]  cal_cells;
    logic [20:0] cal_integrator;

    sequencer u_sequencer (
        .clk             (loop_clock),
        .rst_n           (loop_rst_n),
        .fcw_load        (fcw_load),
        .override        (override),
        .cal_enable      (cal_enable),
        .dwell_pvt       (dwell_pvt),
        .dwell_acq       (dwell_acq),
        .preset_en       (preset_en),
        .ready           (ready),
        .restart_taken   (restart_taken),
        .pvt_close       (pvt_close),
        .cal_done        (cal_done),
        .locked          (locked),
        .lost            (lost),
        .mode_now        (mode_now),
        .mode_next       (mode_next),
        .handoff_pending (handoff_pending),
        .handoff_waiting (handoff_waiting),
        .mode_target     (mode_target),
        .gear            (gear),
        .en              (en)
    );

    gain_cal u_cal (
        .clk        (loop_clock),
        .rst_n      (loop_rst_n),
        .start      (handoff_s5 && mode_s5 == MODE_CAL),
        .active     (mode_s5 == MODE_CAL),
        .sample     (valid_s5 && mode_s5 == MODE_CAL),
        .lost       (!valid_s5 && !handoff_s5 && mode_s5 == MODE_CAL),
        .phe        (phe_s5),
        .cells      (cal_cells),
        .acq_up     (cal_acq_up),
        .done       (cal_done),
        .ok         (cal_ok),
        .failed     (cal_failed),
        .n_trk      (n_trk),
        .step_ratio (step_ratio),
        .integrator (cal_integrator)
    );

    lock_detect u_lock (
        .clk        (loop_clock),
        .rst_n      (loop_rst_n),
        .tracking   (mode_s5 == MODE_TRK),
        .valid      (valid_s5),
        .phe        (phe_s5),
        .lock_limit (lock_limit),
        .loss_limit (loss_limit),
        .locked     (locked),
        .lost       (lost)
    );

    // ------------------------------------------------------------------------
    //  Filter, modulator and banks
    // ------------------------------------------------------------------------

    logic [4:0]         pvt_code, trk_count;
    logic [5:0]         acq_code;
    logic [15:0]        trk_cells;
    logic signed [26:0] dsm_value;
    logic               dsm_run;
    logic [20:0]        integrator;

    loop_filter u_filter (
        .clk             (loop_clock),
        .rst_n           (loop_rst_n),
        .terms           (terms),
        .gain_period     (gain_period),
        .step_ratio      (step_ratio),
        .integral_shift  (integral_shift),
        .edge_gain       (edge_gain),
        .edge_gain_other (edge_gain_other),
        .rise            (rise),
        .wrap_s1         (wrap_s1),
        .wrap_up_s1      (wrap_up_s1),
        .whole_s2        (whole_s2),
        .mode_now        (mode_now),
        .mode_s3         (mode_s3),
        .valid_s3        (valid_s3),
        .handoff_s3      (handoff_s3),
        .index_s3        (index_s3),
        .preset_en       (preset_en),
        .preset_pvt      (preset_pvt),
        .preset_acq      (preset_acq),
        .preset_trk      (preset_trk),
        .override_pvt    (override_pvt),
        .override_acq    (override_acq),
        .override_cells  (override_cells),
        .cal_cells       (cal_cells),
        .cal_acq_up      (cal_acq_up),
        .cal_ok          (cal_ok),
        .cal_failed      (cal_failed),
        .cal_integrator  (cal_integrator),
        .pvt             (pvt_code),
        .acq             (acq_code),
        .dsm_value       (dsm_value),
        .dsm_run         (dsm_run),
        .integrator      (integrator),
        .step_settled    (step_settled),
        .pvt_close       (pvt_close)
    );

    // A preset start keeps the preset codes from reset on, until the
    // modulator carries the preset integrator, so that the oscillator keeps
    // its preset frequency. The codes leave the logic straight from their
    // registers.

    logic show_preset;

    always_ff @(posedge loop_clock or negedge loop_rst_n) begin
        if (!loop_rst_n)
            show_preset <= 1'b1;
        else if ((mode_s3 == MODE_TRK && index_s3 == 3'd1) || (mode_s3 != MODE_IDLE && mode_s3 != MODE_TRK))
            show_preset <= 1'b0;
    end

    dsm2 u_dsm (
        .clk   (loop_clock),
        .rst_n (loop_rst_n),
        .run   (dsm_run),
        .hold  (show_preset && preset_en),
        .start (preset_en ? 5'(preset_trk >> 12) : 5'd8),
        .value (dsm_value),
        .count (trk_count),
        .cells (trk_cells)
    );

    // ------------------------------------------------------------------------
    //  Outputs
    // ------------------------------------------------------------------------

    assign pvt = pvt_code;
    assign acq = acq_code;
    assign trk = trk_cells;

    assign phase_error = phase_error_s5;

    assign loop_status = {trk_count, acq_code, pvt_code,
                          mode_now == MODE_MANUAL, cal_failed, cal_ok, en, locked, mode_now};

endmodule
