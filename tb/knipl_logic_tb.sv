// ============================================================================
//  knipl_logic_tb.sv      Closed loop around a behavioural oscillator
// ============================================================================

`timescale 1ps/1fs

module knipl_logic_tb;

    // ------------------------------------------------------------------------
    //  Oscillator and TDC model, values of behavioural/dco.sp
    // ------------------------------------------------------------------------

    localparam real F0         = 2.2133e9;   // all banks off
    localparam real UNIT_PVT   = 0.0134;     // capacitance over the fixed tank
    localparam real UNIT_ACQ   = 1.2e-3;
    localparam real UNIT_TRK   = 2.4e-4;
    localparam real FREF       = 100e6;
    localparam real STEP_PS    = 8.5;
    localparam real DUTY       = 0.5;
    localparam real CODES_PS   = 700.0;      // codes change this long after FREF

    logic        ckr = 1'b0;
    logic        rst_n = 1'b0;
    logic [20:0] fcw;
    logic [87:0] q = '0;
    logic [5:0]  count_rise = '0, count_fall = '0;
    logic        preset_en = 1'b0;
    logic [4:0]  preset_pvt = '0;
    logic [5:0]  preset_acq = '0;
    logic [15:0] preset_trk = '0;
    logic [4:0]  pvt;
    logic [5:0]  acq;
    logic [15:0] trk;
    logic        arm, en;
    logic [1:0]  gear;
    logic [15:0] phase_error;

    knipl_logic dut (.*);

    real drift_hz = 0.0;     // oscillator drift, as from temperature

    function automatic real frequency(input logic [4:0] p, input logic [5:0] a, input logic [15:0] t);
        real load;
        load = UNIT_PVT * p + UNIT_ACQ * a + UNIT_TRK * $countones(t);
        return F0 / $sqrt(1.0 + load) + drift_hz;
    endfunction

    // ------------------------------------------------------------------------
    //  One reference cycle
    // ------------------------------------------------------------------------

    real phase = 0.37;       // periods at the current FREF edge
    int  cycle = 0;
    int  failures = 0;
    logic skip_edge = 1'b0;  // reference edge missing

    // no gear change moves the oscillator by more than one step of the bank handing over
    real        last_hz = 0.0;
    logic [1:0] last_gear = 2'd0;
    real        worst_handoff [4] = '{0.0, 0.0, 0.0, 0.0};

    task automatic check_handoff(input real now_hz);
        real step_hz;
        if (gear != last_gear && last_gear != 2'd0) begin
            step_hz = (last_gear == 2'd1) ? 11.4e6 : 1.02e6;
            if ((now_hz - last_hz) / step_hz > worst_handoff[last_gear])
                worst_handoff[last_gear] = (now_hz - last_hz) / step_hz;
            if ((last_hz - now_hz) / step_hz > worst_handoff[last_gear])
                worst_handoff[last_gear] = (last_hz - now_hz) / step_hz;
            if (now_hz - last_hz > step_hz || last_hz - now_hz > step_hz) begin
                $display("FAIL handoff from gear %0d: moved %.0f kHz", last_gear, (now_hz - last_hz) / 1e3);
                failures++;
            end
        end
        if (last_gear == 2'd0 && gear == 2'd1 && pvt != 5'd16) begin
            $display("FAIL start: PVT code %0d in the first cycle", pvt);
            failures++;
        end
        last_hz   = now_hz;
        last_gear = gear;
    endtask

    task automatic reference_cycle();
        real old_hz, new_hz, ceiling, fraction, period_ps;
        int  next_edge;

        // words of this edge
        ceiling   = $ceil(phase);
        fraction  = ceiling - phase;
        next_edge = $rtoi(ceiling) % 64;
        old_hz    = frequency(pvt, acq, trk);
        period_ps = 1e12 / old_hz;
        if (!skip_edge) begin
            for (int k = 0; k < 88; k++) begin
                real at;
                at   = phase + k * STEP_PS / period_ps;
                q[k] = (at - $floor(at)) < DUTY;
            end
            count_rise = 6'(next_edge);
            count_fall = (fraction < 0.5) ? 6'(next_edge + 1) : 6'(next_edge);
        end

        // CKR, then the codes move
        #(CODES_PS);
        if (!skip_edge)
            ckr = 1'b1;
        #1;
        new_hz = frequency(pvt, acq, trk);
        check_handoff(new_hz);
        #(5000.0 - CODES_PS - 1);
        ckr = 1'b0;
        #5000.0;
        phase = phase + old_hz * (CODES_PS * 1e-12) + new_hz * ((10000.0 - CODES_PS) * 1e-12);
        cycle++;
    endtask

    // ------------------------------------------------------------------------
    //  Runs
    // ------------------------------------------------------------------------

    real phe_ps, period_now_ps;
    int  lock_cycle, clean;
    int  gear_at [4];

    task automatic run_until_lock(input int limit, input string what);
        lock_cycle = -1;
        clean      = 0;
        for (int n = 0; n < limit && lock_cycle < 0; n++) begin
            reference_cycle();
            period_now_ps = 1e12 / frequency(pvt, acq, trk);
            phe_ps = $signed(phase_error) / 1024.0 * period_now_ps;
            if (gear_at[gear] < 0)
                gear_at[gear] = cycle;
            if (gear == 2'd3 && phe_ps < 20.0 && phe_ps > -20.0)
                clean++;
            else
                clean = 0;
            if (clean == 64)
                lock_cycle = cycle;
        end
        $display("%s: gears at %0d, %0d, %0d, lock (64 cycles under 20 ps) at cycle %0d, codes %0d %0d %0d",
                 what, gear_at[1], gear_at[2], gear_at[3], lock_cycle, pvt, acq, $countones(trk));
        if (lock_cycle < 0) begin
            $display("FAIL %s: no lock in %0d cycles", what, limit);
            failures++;
        end
    endtask

    // worst phase error over a stretch, in ps
    real worst_ps;
    task automatic run_watch(input int cycles);
        worst_ps = 0.0;
        for (int n = 0; n < cycles; n++) begin
            reference_cycle();
            period_now_ps = 1e12 / frequency(pvt, acq, trk);
            phe_ps = $signed(phase_error) / 1024.0 * period_now_ps;
            if (phe_ps > worst_ps)
                worst_ps = phe_ps;
            if (-phe_ps > worst_ps)
                worst_ps = -phe_ps;
        end
    endtask

    int          acq_before;
    real         worst_drift_ps = 0.0;
    logic [4:0]  locked_pvt;
    logic [5:0]  locked_acq;
    logic [15:0] locked_trk;

    initial begin
        fcw = 21'($rtoi(20.25 * 65536.0));
        for (int k = 0; k < 4; k++)
            gear_at[k] = -1;

        // reset for four cycles
        repeat (4) reference_cycle();
        rst_n = 1'b1;

        // start from reset
        run_until_lock(1000, "from reset");
        if (gear_at[1] < 0 || gear_at[2] - gear_at[1] != 64 || gear_at[3] - gear_at[2] != 128) begin
            $display("FAIL from reset: gear sequence");
            failures++;
        end
        if (!en) begin
            $display("FAIL from reset: output gate not enabled");
            failures++;
        end
        $display("handoffs moved the oscillator by %.2f PVT steps and %.2f acquisition steps",
                 worst_handoff[1], worst_handoff[2]);
        run_watch(200);
        $display("locked: worst phase error %.1f ps over 200 cycles", worst_ps);
        if (worst_ps > 20.0) begin
            $display("FAIL locked: worst phase error %.1f ps", worst_ps);
            failures++;
        end

        // reference gaps of one and five periods
        for (int gap = 1; gap <= 5; gap += 4) begin
            skip_edge = 1'b1;
            repeat (gap) reference_cycle();
            skip_edge = 1'b0;
            run_watch(100);
            $display("gap of %0d periods: worst phase error %.1f ps afterwards", gap, worst_ps);
            if (worst_ps > 20.0) begin
                $display("FAIL gap of %0d periods: worst phase error %.1f ps", gap, worst_ps);
                failures++;
            end
        end

        // presets from the locked state
        locked_pvt = pvt;
        locked_acq = acq;
        locked_trk = 16'(dut.u_filter.integ_q >> 4);

        // slow drift of 2.5 MHz after lock moves the acquisition bank through the window
        acq_before = acq;
        worst_ps   = 0.0;
        for (int n = 0; n < 2500; n++) begin
            drift_hz = -2.5e6 * n / 2500.0;
            run_watch(1);
            if (worst_ps > worst_drift_ps)
                worst_drift_ps = worst_ps;
        end
        $display("drift of -2.5 MHz: acquisition code %0d to %0d, integrator %.2f cells, worst %.1f ps",
                 acq_before, acq, dut.u_filter.integ_q / 65536.0, worst_drift_ps);
        if (acq_before - acq < 2 || worst_drift_ps > 20.0) begin
            $display("FAIL drift: acquisition steps or phase error");
            failures++;
        end

        // preset start near lock
        drift_hz = 0.0;
        preset_en  = 1'b1;
        preset_pvt = locked_pvt;
        preset_acq = locked_acq;
        preset_trk = locked_trk;
        rst_n = 1'b0;
        for (int k = 0; k < 4; k++)
            gear_at[k] = -1;
        repeat (4) reference_cycle();
        rst_n = 1'b1;
        run_until_lock(200, "preset start");
        if (gear_at[1] >= 0 || gear_at[2] >= 0) begin
            $display("FAIL preset start: left the tracking gear");
            failures++;
        end

        if (failures != 0)
            $fatal(1, "knipl_logic_tb: %0d failures", failures);
        $display("PASS knipl_logic_tb");
        $finish;
    end

endmodule
