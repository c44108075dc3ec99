// ============================================================================
//  phase_detect.sv        Variable, reference and error phase
// ============================================================================

module phase_detect (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               captured,      // new counts on the last falling edge
    input  logic [1:0]         quadrant,      // of the same capture, from the TDC decoder
    input  logic [5:0]         count_rise,
    input  logic [5:0]         count_fall,
    input  logic               update,        // the decoded capture is processed this cycle
    input  logic               wide_check,    // PVT gear, the oscillator may be 10% off
    input  logic               restart,       // zero-phase restart requested
    input  logic [20:0]        fcw,           // 5.16
    input  logic [16:0]        eps,           // 1.16, next CKV rising edge after FREF
    input  logic               edges_ok,
    output logic [21:0]        phv,           // 6.16, modulo 64
    output logic [21:0]        phr,           // 6.16, after any restart
    output logic signed [21:0] phe,           // 6.16, [-32, 32), before any restart
    output logic               check_fail,
    output logic [21:0]        phv_q,         // registered copies
    output logic [21:0]        phr_q,
    output logic signed [21:0] phe_q,
    output logic               check_fail_q
);

    localparam logic signed [21:0] ONE_PERIOD   = 22'sh010000;
    localparam logic signed [21:0] FIVE_PERIODS = 22'sh050000;

    // ------------------------------------------------------------------------
    //  Variable phase
    // ------------------------------------------------------------------------
    // Below half a period the falling-edge capture has counted one edge more
    // than the next rising edge after FREF.

    logic [5:0] count_q;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count_q <= '0;
        else if (captured)
            count_q <= (quadrant == 2'b00) ? count_fall - 6'd1 : count_rise;
    end

    assign phv = {count_q, 16'b0} - 22'(eps);

    // ------------------------------------------------------------------------
    //  Count-step check
    // ------------------------------------------------------------------------
    // Every edge must find the variable phase advanced by the FCW within one
    // period (five in the PVT gear). A missed or extra FREF edge fails it, and
    // that edge restarts the reference phase on its own variable phase.

    logic               previous_ok;
    logic signed [21:0] step_error;
    logic               step_ok;

    assign step_error = $signed(phv - phv_q - {1'b0, fcw});
    assign step_ok    = wide_check ? (step_error > -FIVE_PERIODS && step_error < FIVE_PERIODS)
                                   : (step_error > -ONE_PERIOD   && step_error < ONE_PERIOD);
    assign check_fail = ~(previous_ok & edges_ok & step_ok);

    // ------------------------------------------------------------------------
    //  Reference phase and phase error
    // ------------------------------------------------------------------------
    // The filter takes the phase error as if the reference ran on, so that the
    // check stays off its path. It ignores PHE in a restart cycle and holds
    // when the check fails. The registered PHE is zero in both cases.

    logic restarted;
    assign restarted = restart | check_fail;
    assign phr       = restarted ? phv : phr_q + {1'b0, fcw};
    assign phe       = $signed(phr_q + {1'b0, fcw} - {count_q, 16'b0} + 22'(eps));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phv_q        <= '0;
            phr_q        <= '0;
            phe_q        <= '0;
            check_fail_q <= 1'b0;
            previous_ok  <= 1'b0;
        end else if (update) begin
            phv_q        <= phv;
            phr_q        <= phr;
            phe_q        <= restarted ? '0 : phe;
            check_fail_q <= check_fail;
            previous_ok  <= edges_ok;
        end
    end

endmodule
