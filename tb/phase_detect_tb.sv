// ============================================================================
//  phase_detect_tb.sv     Reference edge, count check and phase error
// ============================================================================

`timescale 1ns/1ps

module phase_detect_tb;

    localparam int   STEPS   = 88;
    localparam real  P_STEPS = 58.6;            // period in TDC steps

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [20:0]        fcw;
    logic [15:0]        period, reciprocal;
    logic [26:0]        advance, retreat;
    logic [27:0]        restart_back, restart_forward;
    logic [2:0]         restart_wraps;
    logic [89:0]        check_bounds;
    logic [17:0]        terms;
    logic signed [26:0] gain_period;
    logic               ready;
    logic [6:0]         rise = 7'd10;
    logic [5:0]         count_rise = '0, count_fall = '0;
    logic [2:0]         mode_now = 3'd4, mode_next = 3'd4;
    logic               handoff_pending = 1'b0, handoff_waiting = 1'b0, gap = 1'b0;
    logic               restart_taken;
    logic signed [26:0] edge_gain, edge_gain_other;
    logic [11:0]        wrap_s1;
    logic               wrap_up_s1;
    logic signed [6:0]  whole_s2;
    logic [2:0]         mode_s3, index_s3, mode_s5;
    logic               restart_s3, valid_s3, handoff_s3, check_fail_s3;
    logic signed [21:0] phe_s5;
    logic [15:0]        phase_error_s5;
    logic               valid_s5, handoff_s5, check_fail_s5;

    normaliser u_normaliser (
        .clk (clk), .rst_n (rst_n), .mode (mode_now), .alpha (8'd11), .n_trk (16'd34944),
        .reciprocal (reciprocal), .period (period), .fcw_fraction (fcw[15:0]),
        .terms (terms), .gain_period (gain_period), .advance (advance), .retreat (retreat),
        .restart_back (restart_back), .restart_forward (restart_forward),
        .restart_wraps (restart_wraps), .check_bounds (check_bounds), .ready (ready)
    );

    logic detector_rst_n = 1'b0;
    phase_detect dut (.rst_n (detector_rst_n), .*);

    always #5 clk = ~clk;

    int failures = 0;

    // ------------------------------------------------------------------------
    //  Words of an oscillator phase
    // ------------------------------------------------------------------------
    // The word of an edge is its first rising TDC level and both count
    // captures, the retimer deciding offset periods after the TDC's zero.

    real fcw_real, phase = 3.71, offset = 0.0;

    task automatic set_words(input real at);
        real next_rise, next_fall;
        int  next_edge;
        next_rise  = $ceil(at) - at;
        next_edge  = $rtoi($ceil(at)) % 64;
        rise       = 7'($rtoi($ceil(next_rise * P_STEPS)));
        count_rise = (next_rise > offset) ? 6'(next_edge) : 6'(next_edge + 1);
        next_fall  = next_rise - 0.5;
        count_fall = (next_fall > offset) ? 6'(next_edge) : 6'(next_edge + 1);
    endtask

    // the measured variable phase of a word, as the logic reads it
    function automatic real measured(input real at);
        real next_rise;
        next_rise = $ceil(at) - at;
        return $ceil(at) - ($ceil(next_rise * P_STEPS) - 0.5) / P_STEPS;
    endfunction

    // history, to set the words one clock apart and check them five later
    real phase_at [$];
    real anchor_phase;
    int  anchor_word = -1, words = 0;
    real worst_error = 0.0;
    int  fresh = 0, stale_seen = 0;

    // a word every clock, the oscillator advancing by step periods; a
    // one-off step is added to the next word only
    real step = 20.25, extra = 0.0;
    always @(negedge clk) begin
        phase = phase + step + extra;
        extra = 0.0;
        set_words(phase);
        phase_at.push_back(phase);
        words++;
    end

    // the restart word anchors the reference, later words are checked
    always @(posedge clk) begin
        #1;
        // at this edge stage 3 holds the word pushed two clocks ago, stage 5
        // the one pushed four clocks ago
        if (restart_s3 && words >= 2) begin
            anchor_word  = words - 2;
            anchor_phase = measured(phase_at[words - 2]);
        end
        if (index_s3 >= 3'd1 && index_s3 <= 3'd5)
            stale_seen++;
        if (valid_s5 && anchor_word >= 0 && words >= 4 && words - 4 > anchor_word) begin
            real want, got, wrapped_error;
            want = anchor_phase + (words - 4 - anchor_word) * fcw_real - measured(phase_at[words - 4]);
            got  = phe_s5 / 65536.0;
            // tracking words are modulo one period, the others modulo the 64 of the count
            if (mode_s5 == 3'd4)
                wrapped_error = want - got - $floor(want - got + 0.5);
            else
                wrapped_error = want - got - 64.0 * $floor((want - got) / 64.0 + 0.5);
            if (wrapped_error > worst_error)
                worst_error = wrapped_error;
            if (-wrapped_error > worst_error)
                worst_error = -wrapped_error;
            fresh++;
        end
    end

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    // a run of words; the check flags are counted over it
    int fails_seen, restarts_seen;
    task automatic run(input int count, input real new_step);
        fails_seen    = 0;
        restarts_seen = 0;
        step          = new_step;
        repeat (count) begin
            @(posedge clk) #2;
            fails_seen    += check_fail_s3;
            restarts_seen += restart_s3;
        end
    endtask

    // one word with an extra phase step, and the words after it
    task automatic jump(input real amount, input int after);
        @(posedge clk);
        extra = amount;
        run(after, step);
    endtask

    initial begin
        fcw_real   = 20.25;
        fcw        = 21'($rtoi(fcw_real * 65536.0));
        step       = fcw_real;
        period     = 16'($rtoi(P_STEPS * 256.0));
        reciprocal = 16'($rtoi(2097152.0 / P_STEPS));
        // the normaliser settles under reset of the detector
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        detector_rst_n = 1'b1;
        repeat (12) @(posedge clk);

        // start: the first word fails for want of a previous one and restarts
        detector_rst_n = 1'b0;
        stale_seen = 0;
        @(posedge clk) #1 detector_rst_n = 1'b1;
        run(10, fcw_real);
        check(restarts_seen == 1 && stale_seen == 5, $sformatf("start: %0d restarts, %0d stale words",
                                                                restarts_seen, stale_seen));

        // a steady frequency error, over many wraps of the count and the edge
        run(600, fcw_real + 0.0013);
        check(fails_seen == 0 && restarts_seen == 0, "steady: no check failure");
        $display("steady, FCW %.2f: %0d words checked, worst phase error %.5f periods", fcw_real, fresh, worst_error);
        check(fresh > 500 && worst_error < 1.0 / 1024, "steady: phase error against the model");

        // the count choice holds for retimer decisions 0.1 period either side
        for (int k = -2; k <= 2; k++) begin
            offset = 0.05 * k;
            run(300, fcw_real + 0.0071);
            check(fails_seen == 0, $sformatf("retimer offset %.2f: %0d check failures", offset, fails_seen));
        end
        offset = 0.0;
        $display("retimer offsets -0.1 to 0.1: worst phase error %.5f periods", worst_error);
        check(worst_error < 1.0 / 1024, "phase error with retimer offsets");

        // a missed FREF edge fails the check and restarts on the next word
        run(20, fcw_real);
        stale_seen = 0;
        jump(fcw_real, 14);
        check(restarts_seen == 1 && stale_seen == 5, "missed edge: one restart with five stale words");

        // steps of the phase: 0.8 of a period passes, 1.2 fails
        run(20, fcw_real);
        jump(0.8, 10);
        check(fails_seen == 0, "0.8 periods passes");
        run(20, fcw_real);
        jump(1.2, 10);
        check(fails_seen == 1, "1.2 periods fails");
        run(20, fcw_real);
        jump(-1.2, 10);
        check(fails_seen == 1, "-1.2 periods fails");
        run(20, fcw_real);

        // three missed edges at FCW 20.5, where the count alone would alias
        fcw_real = 20.5;
        fcw      = 21'($rtoi(fcw_real * 65536.0));
        run(40, fcw_real);
        jump(3.0 * fcw_real, 10);
        check(fails_seen == 1, "three missed edges at FCW 20.5");
        run(20, fcw_real);

        // the PVT gear allows five periods
        mode_now = 3'd1;
        repeat (12) @(posedge clk);
        run(20, fcw_real);
        jump(4.0, 10);
        check(fails_seen == 0, "PVT gear: 4 periods passes");
        jump(-4.5, 10);
        check(fails_seen == 0, "PVT gear: -4.5 periods passes");
        jump(6.5, 10);
        check(fails_seen == 1, "PVT gear: 6.5 periods fails");
        run(20, fcw_real);
        mode_now = 3'd4;

        // a flagged gap restarts even when the count passes
        worst_error = 0.0;
        fresh = 0;
        run(20, fcw_real);
        @(negedge clk) gap = 1'b1;
        @(negedge clk) gap = 1'b0;
        run(20, fcw_real);
        check(restarts_seen == 1, "flagged gap restarts");

        // FCW 19.8 after a handoff restart, a long run against the model
        fcw_real = 19.8;
        fcw      = 21'($rtoi(fcw_real * 65536.0));
        fcw_real = fcw / 65536.0;
        run(12, fcw_real);
        handoff_pending = 1'b1;
        while (!restart_taken)
            @(posedge clk);
        @(negedge clk) handoff_pending = 1'b0;
        run(30, fcw_real);
        worst_error = 0.0;
        fresh = 0;
        // the error grows to four periods, so every fraction of a period is taken
        run(2000, fcw_real - 0.0021);
        $display("steady, FCW %.4f: %0d words checked, worst phase error %.5f periods", fcw_real, fresh, worst_error);
        check(fresh > 1900 && worst_error < 1.0 / 512, "FCW 19.8: phase error against the model");

        if (failures != 0)
            $fatal(1, "phase_detect_tb: %0d failures", failures);
        $display("PASS phase_detect_tb");
        $finish;
    end

endmodule
