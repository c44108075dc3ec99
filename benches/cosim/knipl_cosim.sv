// ============================================================================
//  knipl_cosim.sv         Loop logic wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ps/1fs

// d_cosim takes ports of at most 32 bits, most significant bit first
module knipl_cosim (
    input  logic        ckr,
    input  logic        ckv32,
    input  logic [23:0] q_hi,           // q87..q64
    input  logic [31:0] q_mid,          // q63..q32
    input  logic [31:0] q_lo,           // q31..q0
    input  logic [5:0]  count_rise,
    input  logic [5:0]  count_fall,
    output logic [4:0]  pvt,
    output logic [5:0]  acq,
    output logic [15:0] trk,
    output logic        arm,
    output logic        en,
    output logic [1:0]  gear,
    output logic [15:0] phase_error,
    output logic        locked
);

    // ------------------------------------------------------------------------
    //  Settings
    // ------------------------------------------------------------------------

    // plusargs and their defaults, preset_trk in cells
    real         fcw_value        = 20.25;
    real         preset_trk_value = 8.0;
    int          preset_en_value  = 0;
    int          preset_pvt_value = 16;
    int          preset_acq_value = 32;
    int          reset_cycles     = 4;
    real         preset_high      = 0.0;   // TDC high and low times in steps, 0 to keep the reset values
    real         preset_low       = 0.0;
    string       log_name         = "knipl_cosim.log";

    logic [20:0] fcw;
    logic        preset_en;
    logic [4:0]  preset_pvt;
    logic [5:0]  preset_acq;
    logic [15:0] preset_trk;
    logic        rst_n = 1'b0;
    logic [31:0] reg_read_data;
    int          log_file;
    int          edges = 0;

    initial begin
        void'($value$plusargs("fcw=%f", fcw_value));
        void'($value$plusargs("preset_en=%d", preset_en_value));
        void'($value$plusargs("preset_pvt=%d", preset_pvt_value));
        void'($value$plusargs("preset_acq=%d", preset_acq_value));
        void'($value$plusargs("preset_trk=%f", preset_trk_value));
        void'($value$plusargs("reset_cycles=%d", reset_cycles));
        void'($value$plusargs("preset_high=%f", preset_high));
        void'($value$plusargs("preset_low=%f", preset_low));
        // ngspice fails to parse '=' before a file name inside sim_args, so
        // +log:FILE is accepted beside +log=FILE.
        if ($value$plusargs("log%s", log_name) && log_name.len() > 1
                && (log_name[0] == "=" || log_name[0] == ":"))
            log_name = log_name.substr(1, log_name.len() - 1);
        fcw        = 21'($rtoi(fcw_value * 65536.0 + 0.5));
        preset_en  = (preset_en_value != 0);
        preset_pvt = 5'(preset_pvt_value);
        preset_acq = 6'(preset_acq_value);
        preset_trk = 16'($rtoi(preset_trk_value * 4096.0 + 0.5));
        log_file   = $fopen(log_name, "w");
        if (log_file == 0)
            $fatal(1, "knipl_cosim: cannot open %s", log_name);
        $fdisplay(log_file, "time_ps gear phase_error pvt acq integrator trk check_fail held restart locked");
        $display("knipl_cosim: FCW %.6f, preset %0d (%0d %0d %.3f), log %s",
                 fcw / 65536.0, preset_en, preset_pvt, preset_acq, preset_trk / 4096.0, log_name);
    end

    // reset for the first CKR cycles
    always @(posedge ckr) begin
        edges <= edges + 1;
        if (edges == reset_cycles - 1)
            rst_n <= 1'b1;
    end

    // A run that starts in tracking skips the gears in which the TDC decoder
    // learns the period, so its averages and reciprocal are loaded with the
    // times that the bench measured, as the loop's reset ends.
    always @(posedge dut.loop_rst_n) begin
        if (preset_high > 0.0 && preset_low > 0.0) begin
            #1;
            dut.u_decode.high_average = 16'($rtoi(preset_high * 256.0 + 0.5));
            dut.u_decode.low_average  = 16'($rtoi(preset_low * 256.0 + 0.5));
            dut.u_decode.used_high    = dut.u_decode.high_average;
            dut.u_decode.used_low     = dut.u_decode.low_average;
            dut.u_decode.share        = 16'($rtoi(preset_high / (preset_high + preset_low) * 65536.0 + 0.5));
            dut.u_decode.period       = dut.u_decode.high_average + dut.u_decode.low_average;
            dut.u_decode.reciprocal   = 16'($rtoi(2097152.0 / (preset_high + preset_low) + 0.5));
            $display("knipl_cosim: TDC high %.2f and low %.2f steps preset", preset_high, preset_low);
        end
    end

    // ------------------------------------------------------------------------
    //  Logic
    // ------------------------------------------------------------------------
    // The register port is idle and runs on CKR, which trails FREF by a
    // fraction of a nanosecond, so that the deck needs no FREF input.

    knipl_logic dut (
        .ckr            (ckr),
        .fref           (ckr),
        .ckv32          (ckv32),
        .rst_n          (rst_n),
        .q              ({q_hi, q_mid, q_lo}),
        .count_rise     (count_rise),
        .count_fall     (count_fall),
        .fcw            (fcw),
        .preset_en      (preset_en),
        .preset_pvt     (preset_pvt),
        .preset_acq     (preset_acq),
        .preset_trk     (preset_trk),
        .reg_write      (1'b0),
        .reg_address    (4'h0),
        .reg_write_data (32'h0),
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

    // ------------------------------------------------------------------------
    //  Log, one line per CKR cycle
    // ------------------------------------------------------------------------
    // Units: phase_error 2^-10 periods, integrator 2^-16 cells, trk cells
    // switched in. check_fail, held and restart belong to the word of
    // phase_error, which the logic registers five loop clocks after its
    // capture. The restart flag leaves the logic at stage 3, so it is carried
    // two loop clocks here to meet its word.

    logic restart_s4 = 1'b0, restart_s5 = 1'b0;

    always @(posedge dut.loop_clock) begin
        restart_s4 <= dut.restart_s3;
        restart_s5 <= restart_s4;
    end

    always @(posedge ckr) begin
        #1;
        $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                  $time, gear, $signed(phase_error), pvt, acq, dut.integrator, $countones(trk),
                  dut.check_fail_s5, !dut.valid_s5, restart_s5, locked);
        $fflush(log_file);
    end

endmodule
