// ============================================================================
//  knipl_logic_tb.sv      Closed loop around a behavioural oscillator
// ============================================================================

`timescale 1ps/1fs

module knipl_logic_tb;

    // ------------------------------------------------------------------------
    //  Oscillator and TDC model, values of behavioural/dco.sp
    // ------------------------------------------------------------------------

    localparam real F0        = 2.2133e9;   // all banks off
    localparam real UNIT_PVT  = 0.0134;     // capacitance over the fixed tank
    localparam real UNIT_ACQ  = 1.2e-3;
    localparam real STEP_PS   = 8.5;
    localparam real DUTY      = 0.5;
    localparam real FALL_PS   = 5450.0;     // CKR falls this long after FREF
    localparam real SETTLE_PS = 100.0;      // codes reach the banks after the falling edge
    localparam int  STEPS     = 88;

    logic        ckr = 1'b0, fref = 1'b0, ckv32 = 1'b0;
    logic        rst_n = 1'b1;
    logic [20:0] fcw;
    logic [STEPS-1:0] q = '0;
    logic [5:0]  count_rise = '0, count_fall = '0;
    logic        preset_en = 1'b0;
    logic [4:0]  preset_pvt = '0;
    logic [5:0]  preset_acq = '0;
    logic [15:0] preset_trk = '0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = '0;
    logic [31:0] reg_write_data = '0, reg_read_data;
    logic [4:0]  pvt;
    logic [5:0]  acq;
    logic [15:0] trk;
    logic        arm, en, locked;
    logic [1:0]  gear;
    logic [15:0] phase_error;

    knipl_logic dut (.*);

    // reset from the first picosecond, as an edge that the reset flip-flops see
    initial #1 rst_n = 1'b0;

    real unit_trk = 2.4e-4;                 // a dead or reversed bank for the failing calibration
    real drift_hz = 0.0;                    // oscillator drift, as from temperature
    real offset_cycles = 0.02;              // retimer decision after the TDC zero, periods

    function automatic real frequency(input logic [4:0] p, input logic [5:0] a, input logic [15:0] t);
        real load;
        load = UNIT_PVT * p + UNIT_ACQ * a + unit_trk * $countones(t);
        return F0 / $sqrt(1.0 + load) + drift_hz;
    endfunction

    // CKV/32, free running from the oscillator
    real ckv32_phase_ps = 0.0;
    initial begin
        #(ckv32_phase_ps);
        forever #(16.0e12 / frequency(pvt, acq, trk)) ckv32 = ~ckv32;
    end

    // ------------------------------------------------------------------------
    //  One reference cycle
    // ------------------------------------------------------------------------

    real  phase = 0.37;                     // oscillator periods at the current FREF edge
    int   cycle = 0;
    int   failures = 0;
    int   cases = 0;
    logic skip_edge = 1'b0;

    // register port, driven in mid-cycle so that the FREF edge samples settled values
    logic        bus_write = 1'b0;
    logic [3:0]  bus_address = '0;
    logic [31:0] bus_data = '0;
    real  phase_at [$];                     // phase at every FREF edge
    int   word_cycle [$];                   // FREF edge of every processed word
    real  frequency_at [$];

    task automatic fail(input string what);
        $display("FAIL %s", what);
        failures++;
    endtask

    task automatic reference_cycle();
        real old_hz, new_hz, next_rise, next_fall;
        int  next_edge;

        old_hz = frequency(pvt, acq, trk);
        phase_at.push_back(phase);
        frequency_at.push_back(old_hz);
        if (!skip_edge) begin
            for (int k = 0; k < STEPS; k++) begin
                real at;
                at   = phase + k * STEP_PS * 1e-12 * old_hz;
                q[k] = (at - $floor(at)) < DUTY;
            end
            next_rise  = $ceil(phase) - phase;
            next_edge  = $rtoi($ceil(phase)) % 64;
            count_rise = (next_rise > offset_cycles) ? 6'(next_edge) : 6'(next_edge + 1);
            next_fall  = next_rise - 1.0 + DUTY;
            count_fall = (next_fall > offset_cycles) ? 6'(next_edge) : 6'(next_edge + 1);
            word_cycle.push_back(cycle);
            fref = 1'b1;
        end
        #450;
        if (!skip_edge)
            ckr = 1'b1;
        #4550;
        fref = 1'b0;
        fork
            begin
                #1550;
                reg_write      = bus_write;
                reg_address    = bus_address;
                reg_write_data = bus_data;
            end
        join_none
        #450;
        if (!skip_edge)
            ckr = 1'b0;
        #(SETTLE_PS);
        new_hz = frequency(pvt, acq, trk);
        #(10000.0 - FALL_PS - SETTLE_PS);
        phase = phase + old_hz * (FALL_PS + SETTLE_PS) * 1e-12 + new_hz * (10000.0 - FALL_PS - SETTLE_PS) * 1e-12;
        cycle++;
    endtask

    // ------------------------------------------------------------------------
    //  Phase error from the model
    // ------------------------------------------------------------------------
    // The logic restarts its reference phase on the oscillator's phase at a
    // restart word. The true error of a later edge is the oscillator's phase
    // against that anchor advanced by the FCW, modulo one period, since a
    // slip of a whole period leaves the output unchanged.

    real fcw_real;

    // the FCW as the logic holds it, 16 fraction bits
    task automatic set_fcw(input real value);
        fcw_real = $rtoi(value * 65536.0) / 65536.0;
    endtask
    int  anchor = 0;
    int  words = 0;
    real logic_vs_model = 0.0;

    function automatic real true_error_ps(input int at);
        real error;
        error = phase_at[anchor] + (at - anchor) * fcw_real - phase_at[at];
        error = error - $floor(error + 0.5);
        return error * 1e12 / frequency_at[at];
    endfunction

    // the logic's own word is held to the model within two TDC steps
    always @(negedge ckr) begin
        #1;
        words++;
        if (dut.restart_s3 && words >= 4)
            anchor = word_cycle[words - 4];
        if (dut.valid_s5 && words >= 6 && dut.mode_s5 == 3'd4) begin
            real logic_ps, model_ps;
            logic_ps = $signed(dut.phe_s5) / 65536.0 * 1e12 / frequency_at[word_cycle[words - 6]];
            model_ps = true_error_ps(word_cycle[words - 6]);
            if (logic_ps - model_ps > logic_vs_model)
                logic_vs_model = logic_ps - model_ps;
            if (model_ps - logic_ps > logic_vs_model)
                logic_vs_model = model_ps - logic_ps;
        end
    end

    // The decoder's averages and reciprocal are loaded for a preset start,
    // as the cosimulation wrapper does.
    real preset_high = 0.0, preset_low = 0.0;
    always @(posedge dut.loop_rst_n) begin
        if (preset_en && preset_high > 0.0) begin
            #1;
            dut.u_decode.high_average = 16'($rtoi(preset_high * 256.0 + 0.5));
            dut.u_decode.low_average  = 16'($rtoi(preset_low * 256.0 + 0.5));
            dut.u_decode.used_high    = dut.u_decode.high_average;
            dut.u_decode.used_low     = dut.u_decode.low_average;
            dut.u_decode.share        = 16'($rtoi(preset_high / (preset_high + preset_low) * 65536.0 + 0.5));
            dut.u_decode.period       = dut.u_decode.high_average + dut.u_decode.low_average;
            dut.u_decode.reciprocal   = 16'($rtoi(2097152.0 / (preset_high + preset_low) + 0.5));
        end
    end

    // ------------------------------------------------------------------------
    //  Register port
    // ------------------------------------------------------------------------

    task automatic write_register(input logic [3:0] address, input logic [31:0] data);
        bus_write   = 1'b1;
        bus_address = address;
        bus_data    = data;
        reference_cycle();
        bus_write   = 1'b0;
        reference_cycle();
    endtask

    task automatic read_register(input logic [3:0] address, output logic [31:0] data);
        bus_address = address;
        reference_cycle();
        reference_cycle();
        data = reg_read_data;
    endtask

    // ------------------------------------------------------------------------
    //  Runs
    // ------------------------------------------------------------------------

    int  lock_cycle, clean;
    real worst_ps;

    // cycles until the model's error stays under 20 ps for 64 tracking cycles
    task automatic run_until_lock(input int limit, input string what);
        lock_cycle = -1;
        clean      = 0;
        for (int n = 0; n < limit && lock_cycle < 0; n++) begin
            reference_cycle();
            if (gear == 2'd3 && cycle - anchor > 8 && true_error_ps(cycle - 1) < 20.0
                    && true_error_ps(cycle - 1) > -20.0)
                clean++;
            else
                clean = 0;
            if (clean == 64)
                lock_cycle = cycle;
        end
        $display("%s: lock (64 cycles under 20 ps) at cycle %0d, detector %0d, codes %0d %0d %0d",
                 what, lock_cycle, locked, pvt, acq, $countones(trk));
        if (lock_cycle < 0)
            fail($sformatf("%s: no lock in %0d cycles", what, limit));
    endtask

    task automatic run_watch(input int cycles);
        worst_ps = 0.0;
        for (int n = 0; n < cycles; n++) begin
            reference_cycle();
            if (true_error_ps(cycle - 1) > worst_ps)
                worst_ps = true_error_ps(cycle - 1);
            if (-true_error_ps(cycle - 1) > worst_ps)
                worst_ps = -true_error_ps(cycle - 1);
        end
    endtask

    // one gap of missing reference edges, started after a number of cycles
    task automatic gap_case(input int periods, input int delay);
        logic [15:0] held_trk;
        real         locked_hz, held_hz, held_ppm;
        logic [31:0] outage;
        int          outages_before, returned;

        read_register(4'h8, outage);
        outages_before = outage[23:16];
        locked_hz = 0.0;
        for (int n = 0; n < 64; n++) begin
            reference_cycle();
            locked_hz += frequency(pvt, acq, trk) / 64.0;
        end
        repeat (delay) reference_cycle();

        skip_edge = 1'b1;
        $display("gap of %0d periods from cycle %0d", periods, cycle);
        held_trk  = trk;
        held_hz   = frequency(pvt, acq, trk);
        repeat (periods) begin
            reference_cycle();
            if (trk !== held_trk)
                fail($sformatf("gap of %0d: the codes moved during the gap", periods));
        end
        skip_edge = 1'b0;
        held_ppm  = (held_hz - locked_hz) / locked_hz * 1e6;

        // the reference phase after an outage is arbitrary, so the error
        // counts from the logic's restart on the first returning edges
        returned = cycle;
        for (int n = 0; n < 8 && anchor < returned; n++)
            reference_cycle();
        if (anchor < returned)
            fail($sformatf("gap of %0d periods: no restart after the gap", periods));

        run_watch(100);
        read_register(4'h8, outage);
        $display("gap of %3d periods after %0d cycles: held %6.1f ppm, worst error afterwards %5.1f ps, outages %0d, last %0d samples",
                 periods, delay, held_ppm, worst_ps, outage[23:16] - outages_before, outage[15:0]);
        cases++;
        if (worst_ps > 20.0)
            fail($sformatf("gap of %0d periods: worst phase error %.1f ps", periods, worst_ps));
        if (held_ppm > 500.0 || held_ppm < -500.0)
            fail($sformatf("gap of %0d periods: held %.1f ppm from the locked frequency", periods, held_ppm));
        if (periods >= 10 && outage[23:16] == outages_before)
            fail($sformatf("gap of %0d periods: the watchdog reported no outage", periods));
        if (periods >= 10 && (outage[15:0] < 16'(periods * 10 / 17) || outage[15:0] > 16'(periods * 10 / 13 + 2)))
            fail($sformatf("gap of %0d periods: outage of %0d samples", periods, outage[15:0]));
        if (!en)
            fail($sformatf("gap of %0d periods: output gate closed", periods));
    endtask

    // calibration results against the model's own steps
    task automatic check_calibration(input string what, input logic expect_ok);
        logic [31:0] status, results;
        real         step_hz, n_true, n_measured, ratio_true, ratio_measured;
        read_register(4'h6, status);
        read_register(4'h7, results);
        step_hz        = frequency(pvt, acq, 16'h000F) - frequency(pvt, acq, 16'h0FFF);
        n_true         = 100e6 / (step_hz / 8.0);
        ratio_true     = (frequency(pvt, acq, 16'h000F) - frequency(pvt, acq + 6'd1, 16'h000F)) / (step_hz / 8.0);
        n_measured     = results[15:0] / 64.0;
        ratio_measured = results[31:16] / 64.0;
        $display("%s: calibration ok %0d failed %0d, N %.1f (model %.1f), ratio %.3f (model %.3f)",
                 what, status[5], status[6], n_measured, n_true, ratio_measured, ratio_true);
        cases++;
        if (status[5] !== expect_ok || status[6] !== !expect_ok)
            fail($sformatf("%s: calibration flags ok %b failed %b", what, status[5], status[6]));
        if (expect_ok && (n_measured / n_true > 1.02 || n_measured / n_true < 0.98
                          || ratio_measured / ratio_true > 1.03 || ratio_measured / ratio_true < 0.97))
            fail($sformatf("%s: calibration off the model", what));
        if (!expect_ok && (results[15:0] != dut.u_cal.N_TRK || results[31:16] != dut.u_cal.STEP_RATIO))
            fail($sformatf("%s: the nominal gains were not restored", what));
    endtask

    // No gear change moves the oscillator by more than one step of the bank
    // handing over. The calibration's last setting is one acquisition step
    // up, so the change from calibration to tracking is left out.
    real        worst_move [4] = '{0.0, 0.0, 0.0, 0.0};
    logic [1:0] gear_before = 2'd0, handing_over = 2'd0;
    logic [2:0] mode_before = 3'd0;
    int         gear_changed_at = -100;
    always @(posedge fref) begin
        if (gear != gear_before) begin
            gear_changed_at = cycle;
            handing_over    = (mode_before == 3'd3) ? 2'd0 : gear_before;
            gear_before     = gear;
        end
        mode_before = dut.mode_now;
    end

    // The reset is released 2 ns into a cycle, clear of every FREF and CKR
    // edge, so that no simulator orders the release against a clock edge.
    task automatic release_reset();
        fork
            #2000 rst_n = 1'b1;
        join_none
    endtask

    task automatic from_reset(input int limit, input string what);
        int         gear_at [4];
        real        last_hz;
        for (int k = 0; k < 4; k++)
            gear_at[k] = -1;
        rst_n = 1'b0;
        repeat (4) reference_cycle();
        release_reset();
        last_hz   = frequency(pvt, acq, trk);
        lock_cycle = -1;
        clean = 0;
        for (int n = 0; n < limit && lock_cycle < 0; n++) begin
            reference_cycle();
            if (gear_at[gear] < 0)
                gear_at[gear] = cycle;
            // a handoff's codes land within eight cycles of the gear change
            if (cycle - gear_changed_at <= 8 && gear_changed_at > 0 && handing_over != 2'd0) begin
                real step_hz, move;
                step_hz = (handing_over == 2'd1) ? 11.5e6 : 1.05e6;
                move = (frequency(pvt, acq, trk) - last_hz) / step_hz;
                if (move < 0)
                    move = -move;
                if (move > worst_move[handing_over])
                    worst_move[handing_over] = move;
            end
            last_hz = frequency(pvt, acq, trk);
            if (gear == 2'd3 && locked && cycle - anchor > 8 && true_error_ps(cycle - 1) < 20.0
                    && true_error_ps(cycle - 1) > -20.0)
                clean++;
            else if (gear == 2'd3 && locked)
                clean = 0;
            if (clean == 64)
                lock_cycle = cycle;
        end
        $display("%s: gears at %0d, %0d, %0d; lock (detector, then 64 cycles under 20 ps) at cycle %0d; codes %0d %0d %0d",
                 what, gear_at[1], gear_at[2], gear_at[3], lock_cycle, pvt, acq, $countones(trk));
        $display("%s: handoffs moved the oscillator by at most %.2f PVT steps and %.2f acquisition steps a cycle",
                 what, worst_move[1], worst_move[2]);
        cases++;
        if (lock_cycle < 0)
            fail($sformatf("%s: no lock in %0d cycles", what, limit));
        // the PVT dwell of 64 cycles, and the normaliser's commit of the acquisition gains
        if (gear_at[1] < 0 || gear_at[2] < 0 || gear_at[3] < 0 || gear_at[2] - gear_at[1] < 64
                || gear_at[2] - gear_at[1] > 64 + 12)
            fail($sformatf("%s: gear sequence", what));
        if (worst_move[1] > 1.0 || worst_move[2] > 1.0)
            fail($sformatf("%s: a handoff moved the oscillator by more than one step", what));
        if (!en)
            fail($sformatf("%s: output gate not open", what));
    endtask

    // ------------------------------------------------------------------------
    //  Cases
    // ------------------------------------------------------------------------

    logic [31:0] value;
    int          acq_before, en_drops;
    real         worst_drift_ps;
    logic [4:0]  locked_pvt;
    logic [5:0]  locked_acq;
    logic [15:0] locked_trk;

    always @(negedge en)
        if (rst_n)
            en_drops++;

    initial begin
        set_fcw(20.25);
        fcw = 21'($rtoi(fcw_real * 65536.0));

        // start from reset, through calibration
        from_reset(1000, "from reset");
        check_calibration("from reset", 1'b1);
        run_watch(200);
        $display("locked: worst phase error %.1f ps over 200 cycles, the logic's word within %.1f ps of the model",
                 worst_ps, logic_vs_model);
        cases++;
        if (worst_ps > 20.0)
            fail($sformatf("locked: worst phase error %.1f ps", worst_ps));
        if (logic_vs_model > 2.0 * STEP_PS)
            fail($sformatf("locked: the logic's word strays %.1f ps from the model", logic_vs_model));

        // reference gaps at several phases
        for (int delay = 0; delay < 3; delay++) begin
            ckv32_phase_ps = 2500.0 * delay;
            gap_case(1, delay);
            gap_case(5, delay);
            gap_case(100, delay);
        end

        // an FCW refused
        write_register(4'h1, 32'h00150000);             // 21.0
        repeat (8) reference_cycle();
        read_register(4'h6, value);
        read_register(4'h1, value[31:0]);
        cases++;
        if (gear != 2'd3 || !locked || value[20:0] != fcw)
            fail("refused FCW: the loop or the FCW register moved");
        read_register(4'h6, value);
        if (!value[8])
            fail("refused FCW: not flagged");
        $display("refused FCW 21.0: flagged %0d, gear %0d, locked %0d", value[8], gear, locked);

        // an FCW written while locked, relock with the gate open
        en_drops = 0;
        set_fcw(19.8);
        write_register(4'h1, 32'($rtoi(fcw_real * 65536.0)));
        run_until_lock(1200, "FCW 19.8 while locked");
        check_calibration("FCW 19.8", 1'b1);
        read_register(4'h6, value);
        cases++;
        if (en_drops != 0 || !en)
            fail("FCW relock: the output gate closed");
        if (value[8])
            fail("FCW relock: the refused flag stayed");

        // A slow drift of -3.2 MHz after lock, 15 tracking cells, needs at
        // least two acquisition steps from anywhere in the window of 4 to 12.
        acq_before     = acq;
        worst_drift_ps = 0.0;
        for (int n = 0; n < 20000; n++) begin
            drift_hz = -3.2e6 * n / 20000.0;
            run_watch(1);
            if (worst_ps > worst_drift_ps)
                worst_drift_ps = worst_ps;
        end
        $display("drift of -3.2 MHz in 200 us: acquisition code %0d to %0d, integrator %.2f cells, worst %.1f ps",
                 acq_before, acq, dut.integrator / 65536.0, worst_drift_ps);
        cases++;
        if (acq_before - acq < 2 || worst_drift_ps > 20.0)
            fail("drift: acquisition steps or phase error");

        // a frequency jump loses lock and re-acquires with the gate open
        en_drops = 0;
        drift_hz = drift_hz + 4.0e6;
        run_until_lock(1500, "jump of 4 MHz");
        cases++;
        if (en_drops != 0)
            fail("jump: the output gate closed");

        // manual codes, then release
        write_register(4'h5, {1'b1, 10'b0, 5'd3, 2'b0, 6'd40, 3'b0, 5'd20});
        repeat (8) reference_cycle();
        cases++;
        if (pvt != 5'd20 || acq != 6'd40 || $countones(trk) != 3 || gear != 2'd0)
            fail($sformatf("manual codes: %0d %0d %0d gear %0d", pvt, acq, $countones(trk), gear));
        write_register(4'h5, {1'b0, 10'b0, 5'd3, 2'b0, 6'd40, 3'b0, 5'd20});
        run_until_lock(1200, "after manual codes");

        // a calibration that can't succeed: the tracking cells move nothing
        unit_trk = 0.0;
        drift_hz = 0.0;
        write_register(4'h1, 32'($rtoi(fcw_real * 65536.0)));
        while (dut.mode_now != 3'd3)
            reference_cycle();
        for (int n = 0; dut.mode_now == 3'd3 && n < 500; n++)
            reference_cycle();
        check_calibration("dead tracking bank", 1'b0);
        cases++;
        if (dut.mode_now == 3'd3)
            fail("dead tracking bank: the calibration never ended");

        // a calibration under a fast frequency ramp, whose repeat moves,
        // falls back to the nominal gains and the loop still locks
        unit_trk = 2.4e-4;
        write_register(4'h1, 32'($rtoi(fcw_real * 65536.0)));
        while (dut.mode_now != 3'd3)
            reference_cycle();
        for (int n = 0; dut.mode_now == 3'd3 && n < 500; n++) begin
            if (dut.u_cal.setting < 2'd3 && dut.u_cal.state == 3'd1)
                drift_hz = 4.0e3 * n;
            reference_cycle();
        end
        check_calibration("ramp during calibration", 1'b0);
        run_until_lock(1000, "nominal gains after a failed calibration");

        // preset start near lock, with the TDC times loaded as reset ends
        locked_pvt = pvt;
        locked_acq = acq;
        locked_trk = 16'(dut.integrator >> 4);
        fcw        = 21'($rtoi(fcw_real * 65536.0));
        preset_en  = 1'b1;
        preset_pvt = locked_pvt;
        preset_acq = locked_acq;
        preset_trk = locked_trk;
        preset_high = 0.5e12 / frequency(locked_pvt, locked_acq, 16'h00FF) / STEP_PS;
        preset_low  = preset_high;
        rst_n = 1'b0;
        repeat (4) reference_cycle();
        release_reset();
        run_until_lock(300, "preset start");
        cases++;
        if (dut.mode_now != 3'd4 || !en)
            fail("preset start: left tracking or the gate is closed");

        $display("logic.cases = %0d", cases);
        $display("logic.failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "knipl_logic_tb: %0d failures", failures);
        $display("PASS knipl_logic_tb");
        $finish;
    end

endmodule
