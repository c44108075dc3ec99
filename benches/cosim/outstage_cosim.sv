// ============================================================================
//  outstage_cosim.sv      Loop logic with a bench-side TDC and counter
// ============================================================================

`timescale 1ps/1fs

// The transistor TDC, div_cml and counter are left out of the outstage
// bench for run time. Their words are formed here from the times at which
// CKV and FREF cross half the supply in the analog deck. The bench's
// reference outage and FCW write follow the gate's opening, so that the
// plan holds wherever the first lock falls.
module outstage_cosim #(
    parameter int STEPS = 88
) (
    input  logic        fref_pad,       // the bench's reference, before the gate
    input  logic        fref,
    input  logic        ckr,
    input  logic        ckv,
    output logic [4:0]  pvt,
    output logic [5:0]  acq,
    output logic [15:0] trk,
    output logic        en,
    output logic [1:0]  gear,
    output logic        missing,
    output logic        locked,
    output logic        ref_run         // gates the bench's reference
);

    // ------------------------------------------------------------------------
    //  Settings
    // ------------------------------------------------------------------------

    real         fcw_value      = 19.5;
    real         fcw_next_value = 20.5;
    real         step_ps        = 7.0;     // sampler step, the TDC's nominal
    int          dwell_pvt      = 24;      // reference cycles
    int          dwell_acq      = 48;
    int          calibrate      = 0;
    int          lock_limit     = 160;     // 2^-12 periods
    int          loss_limit     = 819;
    int          outage_after   = 10;      // reference edges from the gate's opening to the outage
    int          outage_cycles  = 10;      // reference edges left out
    int          fcw_after      = 10;      // FREF edges from the return to the FCW write
    int          reset_cycles   = 4;
    string       log_name       = "outstage_cosim.log";

    logic [20:0] fcw_strap, fcw_next;
    logic        rst_n = 1'b0;
    int          log_file;

    initial begin
        void'($value$plusargs("fcw=%f", fcw_value));
        void'($value$plusargs("fcw_next=%f", fcw_next_value));
        void'($value$plusargs("step_ps=%f", step_ps));
        void'($value$plusargs("dwell_pvt=%d", dwell_pvt));
        void'($value$plusargs("dwell_acq=%d", dwell_acq));
        void'($value$plusargs("calibrate=%d", calibrate));
        void'($value$plusargs("lock_limit=%d", lock_limit));
        void'($value$plusargs("loss_limit=%d", loss_limit));
        void'($value$plusargs("outage_after=%d", outage_after));
        void'($value$plusargs("outage_cycles=%d", outage_cycles));
        void'($value$plusargs("fcw_after=%d", fcw_after));
        void'($value$plusargs("reset_cycles=%d", reset_cycles));
        // ngspice does not parse '=' before a file name inside sim_args
        if ($value$plusargs("log%s", log_name) && log_name.len() > 1
                && (log_name[0] == "=" || log_name[0] == ":"))
            log_name = log_name.substr(1, log_name.len() - 1);
        fcw_strap = 21'($rtoi(fcw_value * 65536.0 + 0.5));
        fcw_next  = 21'($rtoi(fcw_next_value * 65536.0 + 0.5));
        log_file  = $fopen(log_name, "w");
        if (log_file == 0)
            $fatal(1, "outstage_cosim: cannot open %s", log_name);
        $fdisplay(log_file, "time_ps event value");
        $display("outstage_cosim: FCW %.6f then %.6f, outage of %0d cycles, dwells %0d %0d, step %.3f ps, %0d levels",
                 fcw_strap / 65536.0, fcw_next / 65536.0, outage_cycles, dwell_pvt, dwell_acq, step_ps, STEPS);
    end

    // ------------------------------------------------------------------------
    //  CKV edge record
    // ------------------------------------------------------------------------
    // Each CKV transition is kept with its time and the rising edges counted
    // up to it. 64 transitions span 16 periods, far more than one sampler
    // window.

    localparam int DEPTH = 64;

    realtime     edge_time  [DEPTH];
    logic        edge_level [DEPTH];
    int          edge_rises [DEPTH];
    int          written = 0;
    int          rises   = 0;

    always @(ckv) begin
        if (ckv === 1'b1)
            rises = rises + 1;
        if (ckv === 1'b0 || ckv === 1'b1) begin
            edge_time[written % DEPTH]  = $realtime;
            edge_level[written % DEPTH] = ckv;
            edge_rises[written % DEPTH] = rises;
            written = written + 1;
        end
    end

    // last transition at or before a time, -1 if none is held
    function automatic int last_before(input realtime moment);
        for (int n = written - 1; n >= 0 && n > written - DEPTH; n--)
            if (edge_time[n % DEPTH] <= moment)
                return n;
        return -1;
    endfunction

    // first transition after a time to the given level, -1 if none is held
    function automatic int first_after(input realtime moment, input logic level);
        int found = -1;
        for (int n = written - 1; n >= 0 && n > written - DEPTH; n--)
            if (edge_time[n % DEPTH] > moment && edge_level[n % DEPTH] == level)
                found = n;
        return found;
    endfunction

    // ------------------------------------------------------------------------
    //  Sampler, TDC code and count captures
    // ------------------------------------------------------------------------
    // Level k is CKV at FREF plus k steps. The count captures follow the
    // counter: count_rise holds the rising edges up to the first one after
    // FREF, count_fall those up to the first falling edge after FREF, plus
    // one, so that both agree where the logic picks either.

    logic [STEPS-1:0] q = '0;
    logic [5:0]       count_rise = '0, count_fall = '0;
    realtime          sampled;
    int               found;

    always @(posedge fref) begin
        sampled = $realtime;
        #(STEPS * step_ps + 30.0);
        for (int k = 0; k < STEPS; k++) begin
            found = last_before(sampled + k * step_ps);
            q[k]  = (found >= 0) ? edge_level[found % DEPTH] : 1'b0;
        end
        found = first_after(sampled, 1'b1);
        count_rise = (found >= 0) ? 6'(edge_rises[found % DEPTH]) : 6'(rises);
        found = first_after(sampled, 1'b0);
        count_fall = (found >= 0) ? 6'(edge_rises[found % DEPTH] + 1) : 6'(rises + 1);
    end

    // CKV/32 for the watchdog, as counter bit 3 of CKV/2
    logic [4:0] ckv_count = '0;
    always @(posedge ckv)
        ckv_count <= ckv_count + 5'd1;

    // ------------------------------------------------------------------------
    //  Reset and register writes
    // ------------------------------------------------------------------------
    // Writes change on the falling FREF edge and are taken on the rising one.
    // The strap FCW is loaded on the first FREF edge after the reset, the
    // control, dwell and lock writes follow on the next three.

    int          fref_edges = 0;
    int          ckr_edges  = 0;
    int          fcw_edge   = -1;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = 4'h0;
    logic [31:0] reg_write_data = '0;
    logic [31:0] reg_read_data;

    always @(posedge ckr) begin
        ckr_edges <= ckr_edges + 1;
        if (ckr_edges == reset_cycles - 1)
            rst_n <= 1'b1;
    end

    always @(negedge fref) begin
        fref_edges     <= fref_edges + 1;
        reg_write      <= 1'b0;
        reg_address    <= 4'h0;
        reg_write_data <= '0;
        if (dut.fref_rst_n && fref_edges == reset_cycles + 3) begin
            reg_write      <= 1'b1;
            reg_address    <= 4'h0;
            reg_write_data <= 32'(calibrate != 0);
        end else if (dut.fref_rst_n && fref_edges == reset_cycles + 4) begin
            reg_write      <= 1'b1;
            reg_address    <= 4'h2;
            reg_write_data <= {16'b0, 8'(dwell_acq), 8'(dwell_pvt)};
        end else if (dut.fref_rst_n && fref_edges == reset_cycles + 5) begin
            reg_write      <= 1'b1;
            reg_address    <= 4'h4;
            reg_write_data <= {4'b0, 12'(loss_limit), 4'b0, 12'(lock_limit)};
        end else if (fref_edges == fcw_edge - 1) begin
            reg_write      <= 1'b1;
            reg_address    <= 4'h1;
            reg_write_data <= {11'b0, fcw_next};
            $fdisplay(log_file, "%0d fcw_write %.6f", $time, fcw_next / 65536.0);
        end
    end

    // ------------------------------------------------------------------------
    //  Reference outage
    // ------------------------------------------------------------------------
    // ref_run moves while the bench's reference is low, so that no FREF
    // pulse is cut short.

    int pad_edges = 0;
    int opened_at = -1;

    initial ref_run = 1'b1;

    always @(negedge fref_pad) begin
        pad_edges <= pad_edges + 1;
        if (opened_at < 0 && en === 1'b1)
            opened_at <= pad_edges;
        if (opened_at >= 0 && pad_edges == opened_at + outage_after) begin
            ref_run <= 1'b0;
            $fdisplay(log_file, "%0d outage_start", $time);
        end
        if (opened_at >= 0 && pad_edges == opened_at + outage_after + outage_cycles) begin
            ref_run  <= 1'b1;
            fcw_edge <= fref_edges + fcw_after;
            $fdisplay(log_file, "%0d outage_end", $time);
        end
    end

    // ------------------------------------------------------------------------
    //  Logic
    // ------------------------------------------------------------------------

    logic        arm;
    logic [15:0] phase_error;

    knipl_logic #(.STEPS(STEPS)) dut (
        .ckr            (ckr),
        .fref           (fref),
        .ckv32          (ckv_count[4]),
        .rst_n          (rst_n),
        .q              (q),
        .count_rise     (count_rise),
        .count_fall     (count_fall),
        .fcw            (fcw_strap),
        .preset_en      (1'b0),
        .preset_pvt     (5'd16),
        .preset_acq     (6'd32),
        .preset_trk     (16'h8000),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .pvt            (pvt),
        .acq            (acq),
        .trk            (trk),
        .arm            (arm),
        .en             (en),
        .gear           (gear),
        .locked         (locked),
        .phase_error    (phase_error)
    );

    // the watchdog's flag, for the waveform
    assign missing = dut.missing;

    // ------------------------------------------------------------------------
    //  Log
    // ------------------------------------------------------------------------

    always @(gear)    $fdisplay(log_file, "%0d gear %0d", $time, gear);
    always @(en)      $fdisplay(log_file, "%0d en %0d", $time, en);
    always @(missing) $fdisplay(log_file, "%0d missing %0d", $time, missing);
    always @(locked)  $fdisplay(log_file, "%0d locked %0d", $time, locked);

    always @(negedge ckr) begin
        #1;
        $fdisplay(log_file, "%0d word %0d %0d %0d %0d %0d", $time, $signed(phase_error), pvt, acq,
                  $countones(trk), dut.u_decode.rise);
        $fflush(log_file);
    end

endmodule
