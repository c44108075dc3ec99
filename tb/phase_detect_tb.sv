// ============================================================================
//  phase_detect_tb.sv     Phase detector wraps, restart and count check
// ============================================================================

`timescale 1ns/1ps

module phase_detect_tb;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               captured = 1'b0;
    logic [1:0]         quadrant = 2'b01;
    logic               update = 1'b0;
    logic               wide_check = 1'b0;
    logic               restart = 1'b0;
    logic [20:0]        fcw;
    logic [16:0]        eps = '0;
    logic               edges_ok = 1'b1;
    logic [5:0]         count_rise = '0, count_fall = '0;
    logic [21:0]        phv, phr, phv_q, phr_q;
    logic signed [21:0] phe, phe_q;
    logic               check_fail, check_fail_q;

    phase_detect dut (.*);

    always #5 clk = ~clk;

    // ------------------------------------------------------------------------
    //  Oscillator phase and the words it gives
    // ------------------------------------------------------------------------

    real fcw_real = 20.25;
    real phase    = 3.7;        // periods at this FREF edge
    real reference;             // expected reference phase
    int  failures = 0;
    int  cycle    = 0;

    function automatic real wrap(real value, real span);
        return value - span * $floor(value / span + 0.5);
    endfunction

    logic [16:0] eps_next;

    // counts and quadrant of an edge, and its fraction for the next cycle
    task automatic words(input real at);
        real ceiling, fraction;
        int  next_edge;
        ceiling   = $ceil(at);
        fraction  = ceiling - at;
        next_edge = $rtoi(ceiling) % 64;
        if (next_edge < 0)
            next_edge += 64;
        eps_next   = 17'($rtoi(fraction * 65536.0 + 0.5));
        quadrant   = (fraction < 0.5) ? 2'b00 : 2'b01;
        count_rise = 6'(next_edge);
        // the falling-edge capture steps 0.69 of a period after the TDC zero, as at tt
        count_fall = (fraction < 0.69) ? 6'(next_edge + 1) : 6'(next_edge);
    endtask

    // the phase error as registered, zero on a restart
    function automatic logic signed [21:0] phe_q_next();
        return (restart || check_fail) ? 22'sd0 : phe;
    endfunction

    // one reference cycle, advance is the oscillator's phase step
    task automatic cycle_once(input real advance, input logic restart_now, input logic expect_fail,
                              input string what);
        real want, got;
        phase = phase + advance;

        // edge search cycle
        @(negedge clk);
        words(phase);
        captured = 1'b1;
        @(posedge clk);
        #1;
        captured = 1'b0;

        // phase cycle
        @(negedge clk);
        eps     = eps_next;
        restart = restart_now;
        update  = 1'b1;
        #1;
        if (restart_now || expect_fail)
            reference = phase;
        else
            reference = reference + fcw_real;
        want = wrap(reference - phase, 64.0);
        got  = phe_q_next() / 65536.0;
        if (check_fail !== expect_fail) begin
            $display("FAIL %s, cycle %0d: check_fail %b, want %b", what, cycle, check_fail, expect_fail);
            failures++;
        end
        if (want - got > 1e-4 || got - want > 1e-4) begin
            $display("FAIL %s, cycle %0d: PHE %f, want %f", what, cycle, got, want);
            failures++;
        end
        @(posedge clk);
        #1;
        restart = 1'b0;
        update  = 1'b0;
        cycle++;
    endtask

    // ------------------------------------------------------------------------
    //  Cases
    // ------------------------------------------------------------------------

    real drift;
    logic signed [21:0] last_phe;
    logic               wrapped_top;

    initial begin
        fcw = 21'($rtoi(fcw_real * 65536.0));
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        // first edge fails for want of a previous phase
        cycle_once(0.0, 1'b1, 1'b1, "first edge");

        // exact frequency across many wraps of the count at 64
        for (int n = 0; n < 100; n++)
            cycle_once(fcw_real, 1'b0, 1'b0, "exact frequency");

        // phase step of 0.3 periods ahead
        cycle_once(fcw_real + 0.3, 1'b0, 1'b0, "phase step");
        for (int n = 0; n < 5; n++)
            cycle_once(fcw_real, 1'b0, 1'b0, "after phase step");

        // restart clears the error
        cycle_once(fcw_real, 1'b1, 1'b0, "restart");
        cycle_once(fcw_real, 1'b0, 1'b0, "after restart");

        // fast by 0.9 periods a cycle, PHE runs down through -32 to +32
        wrapped_top = 1'b0;
        for (int n = 0; n < 80; n++) begin
            last_phe = phe_q;
            cycle_once(fcw_real + 0.9, 1'b0, 1'b0, "wrap at -32");
            if (last_phe < -22'sd1900000 && phe_q > 22'sd1900000)
                wrapped_top = 1'b1;
        end
        if (!wrapped_top) begin
            $display("FAIL wrap at -32: PHE never wrapped");
            failures++;
        end

        // slow by 0.9 periods a cycle, PHE runs up through +32 to -32
        cycle_once(fcw_real, 1'b1, 1'b0, "restart");
        wrapped_top = 1'b0;
        for (int n = 0; n < 80; n++) begin
            last_phe = phe_q;
            cycle_once(fcw_real - 0.9, 1'b0, 1'b0, "wrap at +32");
            if (last_phe > 22'sd1900000 && phe_q < -22'sd1900000)
                wrapped_top = 1'b1;
        end
        if (!wrapped_top) begin
            $display("FAIL wrap at +32: PHE never wrapped");
            failures++;
        end

        // count-step check, narrow in acquisition and tracking
        cycle_once(fcw_real, 1'b1, 1'b0, "restart");
        cycle_once(2.0 * fcw_real, 1'b0, 1'b1, "missed FREF edge");
        cycle_once(fcw_real, 1'b0, 1'b0, "edge after the miss");
        cycle_once(fcw_real + 1.2, 1'b0, 1'b1, "1.2 periods fast");
        cycle_once(fcw_real - 1.2, 1'b0, 1'b1, "1.2 periods slow");
        cycle_once(fcw_real + 0.8, 1'b0, 1'b0, "0.8 periods fast");
        cycle_once(fcw_real, 1'b0, 1'b0, "steady");
        edges_ok = 1'b0;
        cycle_once(fcw_real, 1'b0, 1'b1, "no edges in the code");
        edges_ok = 1'b1;
        cycle_once(fcw_real, 1'b0, 1'b1, "edge after a bad code");
        cycle_once(fcw_real, 1'b0, 1'b0, "steady");

        // wide in the PVT gear
        wide_check = 1'b1;
        cycle_once(fcw_real + 3.0, 1'b0, 1'b0, "PVT gear, 3 periods fast");
        cycle_once(fcw_real - 4.5, 1'b0, 1'b0, "PVT gear, 4.5 periods slow");
        cycle_once(fcw_real + 5.5, 1'b0, 1'b1, "PVT gear, 5.5 periods fast");
        cycle_once(2.0 * fcw_real, 1'b0, 1'b1, "PVT gear, missed FREF edge");
        cycle_once(fcw_real, 1'b0, 1'b0, "PVT gear, steady");

        if (failures != 0)
            $fatal(1, "phase_detect_tb: %0d failures", failures);
        $display("PASS phase_detect_tb, %0d cycles", cycle);
        $finish;
    end

endmodule
