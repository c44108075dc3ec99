// ============================================================================
//  tdc_decode_tb.sv       TDC decoder on synthetic codes
// ============================================================================

`timescale 1ns/1ps

module tdc_decode_tb;

    localparam int STEPS = 88;

    logic             clk = 1'b0;
    logic             rst_n = 1'b0;
    logic [STEPS-1:0] q = '0;
    logic             captured = 1'b0;
    logic [1:0]       quadrant;
    logic [16:0]      eps;
    logic             edges_ok;
    logic [16:0]      period;

    tdc_decode dut (.*);

    always #5 clk = ~clk;

    int seed = 7;

    // ------------------------------------------------------------------------
    //  Synthetic codes
    // ------------------------------------------------------------------------

    // CKV level at time t (steps) for a rising edge at rise, period p, high time h
    function automatic logic level(real t, real rise, real p, real h);
        real phase;
        phase = (t - rise) / p;
        phase = phase - $floor(phase);
        return (phase * p) < h;
    endfunction

    // a code with every edge moved by up to +-jitter steps
    real code_shift = 0.0;
    function automatic logic [STEPS-1:0] code(real rise, real p, real h, real jitter);
        logic [STEPS-1:0] result;
        real              shift;
        shift = jitter * (2.0 * ($urandom(seed) % 10000) / 10000.0 - 1.0);
        seed  = seed + 1;
        code_shift = shift;
        for (int k = 0; k < STEPS; k++)
            result[k] = level(k + shift, rise, p, h);
        return result;
    endfunction

    real eps_real, want;
    real worst_steps = 0.0;
    int  failures = 0;
    int  checked_rise_first = 0, checked_fall_first = 0;

    // the edge search is registered on the rising edge after the capture
    logic [1:0] quadrant_seen;
    task automatic apply(input logic [STEPS-1:0] value);
        @(negedge clk);
        q        = value;
        captured = 1'b1;
        #1;
        quadrant_seen = quadrant;
        @(posedge clk);
        #1;
        eps_real = eps / 65536.0;
        captured = 1'b0;
    endtask

    // fraction error, wrapped to half a period
    function automatic real wrapped(real a, real b);
        real difference;
        difference = a - b;
        difference = difference - $floor(difference + 0.5);
        return difference;
    endfunction

    // against the edge that the last code really shows
    task automatic expect_eps(input real rise, input real p, input string what);
        want = (rise - code_shift) / p;
        want = want - $floor(want);
        if (wrapped(eps_real, want) * p > worst_steps)
            worst_steps = wrapped(eps_real, want) * p;
        if (-wrapped(eps_real, want) * p > worst_steps)
            worst_steps = -wrapped(eps_real, want) * p;
        if (wrapped(eps_real, want) > 1.0 / p || wrapped(eps_real, want) < -1.0 / p) begin
            $display("FAIL %s: eps %f, want %f (P %f, rise %f)", what, eps_real, want, p, rise);
            failures++;
        end

        // quadrant, away from its thresholds by two steps
        if ((want < 0.5 - 2.0 / p && quadrant_seen != 2'b00)
                || (want > 0.5 + 2.0 / p && want < 1.0 - 2.0 / p && quadrant_seen != 2'b01)) begin
            $display("FAIL %s: quadrant %b for eps %f", what, quadrant_seen, want);
            failures++;
        end
    endtask

    // ------------------------------------------------------------------------
    //  Cases
    // ------------------------------------------------------------------------

    real p_true, h_true, rise, first_fall;
    real p_measured;

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        // nominal code before any average
        apply(code(10.0, 58.0, 29.0, 0.0));
        expect_eps(10.0, 58.0, "first code");

        // walking phase, 44% duty, P = 52 steps
        p_true = 52.0;
        h_true = 0.44 * p_true;
        for (int n = 0; n < 400; n++) begin
            rise = p_true * (($urandom(seed) % 10000) / 10000.0);
            seed = seed + 1;
            apply(code(rise, p_true, h_true, 0.5));
            if (n > 250) begin
                expect_eps(rise, p_true, "walking phase");
                first_fall = rise + h_true - p_true;
                if (first_fall > 0.0)
                    checked_fall_first++;
                else
                    checked_rise_first++;
            end
        end
        p_measured = period / 256.0;
        if (p_measured < p_true - 0.5 || p_measured > p_true + 0.5) begin
            $display("FAIL walking phase: period %f, want %f", p_measured, p_true);
            failures++;
        end
        if (checked_rise_first < 50 || checked_fall_first < 50) begin
            $display("FAIL walking phase: %0d rising-first and %0d falling-first codes",
                     checked_rise_first, checked_fall_first);
            failures++;
        end

        // bubbles beside both edges
        for (int n = 0; n < 200; n++) begin
            logic [STEPS-1:0] value;
            int               edge_at;
            rise    = 5.0 + 40.0 * (($urandom(seed) % 1000) / 1000.0);
            seed    = seed + 1;
            value   = code(rise, p_true, h_true, 0.0);
            edge_at = $rtoi($ceil(rise));
            value[edge_at + 1] = 1'b0;
            value[edge_at - 2] = 1'b1;
            edge_at = $rtoi($ceil(rise + h_true));
            if (edge_at + 1 < STEPS)
                value[edge_at + 1] = 1'b1;
            apply(value);
            expect_eps(rise, p_true, "bubbles");
            if (!edges_ok) begin
                $display("FAIL bubbles: no edges");
                failures++;
            end
        end

        // walking phase at a short step, where one time is often hidden
        p_true = 74.0;
        h_true = 0.44 * p_true;
        for (int n = 0; n < 400; n++) begin
            rise = p_true * (($urandom(seed) % 10000) / 10000.0);
            seed = seed + 1;
            apply(code(rise, p_true, h_true, 0.5));
            if (n > 250)
                expect_eps(rise, p_true, "walking phase, short step");
        end

        // standing phase, only the high time visible,
        // period drifts 74 to 78 steps
        for (int n = 0; n < 1500; n++) begin
            p_true = 74.0 + 4.0 * n / 1500.0;
            h_true = 0.44 * p_true;
            rise   = 0.4 * p_true;
            apply(code(rise, p_true, h_true, 0.5));
            if (n > 100)
                expect_eps(rise, p_true, "high time only");
        end
        p_measured = period / 256.0;
        if (p_measured < p_true - 1.0 || p_measured > p_true + 1.0) begin
            $display("FAIL high time only: period %f, want %f", p_measured, p_true);
            failures++;
        end

        // only the low time visible, period drifts back to 72 steps
        for (int n = 0; n < 1500; n++) begin
            p_true = 78.0 - 6.0 * n / 1500.0;
            h_true = 0.44 * p_true;
            rise   = 0.3 * p_true + (p_true - h_true);    // falling edge at 0.3 P
            apply(code(rise, p_true, h_true, 0.5));
            if (n > 100)
                expect_eps(rise, p_true, "low time only");
        end
        p_measured = period / 256.0;
        if (p_measured < p_true - 1.0 || p_measured > p_true + 1.0) begin
            $display("FAIL low time only: period %f, want %f", p_measured, p_true);
            failures++;
        end

        if (failures != 0)
            $fatal(1, "tdc_decode_tb: %0d failures", failures);
        $display("PASS tdc_decode_tb, worst eps error %.2f steps, final period %.2f steps (true %.2f)",
                 worst_steps, p_measured, p_true);
        $finish;
    end

endmodule
