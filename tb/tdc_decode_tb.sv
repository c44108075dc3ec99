// ============================================================================
//  tdc_decode_tb.sv       TDC row encoders and period average
// ============================================================================

`timescale 1ns/1ps

module tdc_decode_tb;

    localparam int STEPS = 88;

    logic             clk = 1'b0;
    logic             rst_n = 1'b0;
    logic [STEPS-1:0] q = '0;
    logic [5:0]       count_rise = '0, count_fall = '0;
    logic [6:0]       rise;
    logic [5:0]       count_rise_1, count_fall_1;
    logic [15:0]      period, reciprocal;
    logic             period_moved;

    tdc_decode dut (.*);

    always #5 clk = ~clk;

    int seed = 11;
    int failures = 0;

    function automatic real uniform();
        seed = seed + 1;
        return ($urandom(seed) % 100000) / 100000.0;
    endfunction

    // ------------------------------------------------------------------------
    //  Codes
    // ------------------------------------------------------------------------

    // CKV at level k for a rising edge at level first_rise (fractional),
    // period p and high time h, all in steps
    real jitter = 0.0;                  // edge noise in steps, uniform within +- jitter
    function automatic logic [STEPS-1:0] code(input real first_rise, input real p, input real h);
        logic [STEPS-1:0] result;
        first_rise = first_rise + jitter * (2.0 * uniform() - 1.0);
        for (int k = 0; k < STEPS; k++) begin
            real at;
            at = (k - first_rise) / p;
            at = (at - $floor(at)) * p;
            result[k] = at < h;
        end
        return result;
    endfunction

    // the first level k >= 1 that is high after a low one, STEPS if none
    function automatic int first_rise_of(input logic [STEPS-1:0] value);
        for (int k = 1; k < STEPS; k++)
            if (value[k] && !value[k-1])
                return k;
        return STEPS;
    endfunction

    // a word is captured on one clock and its rise registered on the next
    int rise_seen;
    task automatic apply(input logic [STEPS-1:0] value);
        @(negedge clk);
        q = value;
        @(posedge clk);
        @(posedge clk);
        #1;
        rise_seen = rise;
    endtask

    task automatic check_rise(input logic [STEPS-1:0] value, input int want, input int slack, input string what);
        apply(value);
        if (rise_seen - want > slack || want - rise_seen > slack) begin
            $display("FAIL %s: rise %0d, want %0d", what, rise_seen, want);
            failures++;
        end
    endtask

    // ------------------------------------------------------------------------
    //  Cases
    // ------------------------------------------------------------------------

    real p_true, h_true, at, p_measured;
    int  busy_cycles;
    logic [STEPS-1:0] value;

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        // clean codes give the first rising edge exactly, at ss, tt and ff
        for (int n = 0; n < 600; n++) begin
            p_true = (n < 200) ? 45.9 : (n < 400) ? 58.8 : 72.5;
            h_true = p_true * (0.45 + 0.1 * uniform());
            at     = p_true * uniform();
            value  = code(at, p_true, h_true);
            check_rise(value, first_rise_of(value), 0, "clean code");
        end

        // edges at the ends of the code
        for (int e = 1; e < 5; e++)
            check_rise(code(e - 0.5, 59.0, 29.5), e, 0, "edge near level 0");
        for (int e = STEPS - 5; e < STEPS; e++)
            check_rise(code(e - 0.5, 140.0, 70.0), e, 0, "edge near the last level");
        check_rise(code(-0.5, 59.0, 29.5), 59, 0, "edge before level 0");
        check_rise(code(58.2, 59.0, 29.5) & ~(88'b1 << 58), 59, 1, "the first level of a row misses");
        check_rise(code(10.0, 140.0, 70.0), 10, 0, "one edge only");
        check_rise({STEPS{1'b1}}, STEPS, 0, "no edge");

        // two levels of different rows out of order move the edge by at most one
        for (int n = 0; n < 200; n++) begin
            int edge_at;
            at      = 5.0 + 50.0 * uniform();
            value   = code(at, 59.0, 29.5);
            edge_at = first_rise_of(value);
            value[edge_at]     = 1'b0;
            value[edge_at + 1] = 1'b1;
            value[edge_at - 1] = (n % 2) ? 1'b1 : 1'b0;
            check_rise(value, edge_at, 1, "levels out of order");
        end

        // the average period, walking phase at each corner's step
        for (int corner = 0; corner < 3; corner++) begin
            p_true = (corner == 0) ? 45.9 : (corner == 1) ? 58.8 : 72.5;
            h_true = 0.47 * p_true;
            for (int n = 0; n < 500; n++)
                apply(code(p_true * uniform(), p_true, h_true));
            repeat (60) @(posedge clk);
            p_measured = period / 256.0;
            $display("walking phase, P %.1f: period %.2f, reciprocal %0d (2^21/P %.0f)",
                     p_true, p_measured, reciprocal, 2097152.0 / p_measured);
            if (p_measured - p_true > 0.3 || p_true - p_measured > 0.3) begin
                $display("FAIL walking phase: period %f, want %f", p_measured, p_true);
                failures++;
            end
            if (reciprocal - 2097152.0 / p_measured > 3.0 || 2097152.0 / p_measured - reciprocal > 3.0) begin
                $display("FAIL reciprocal %0d for period %f", reciprocal, p_measured);
                failures++;
            end
        end

        // a standing phase shows one time only, and half a step of edge
        // noise dithers the quantisation: the period drifts and the other
        // time is rebuilt from the share of the high time
        jitter = 0.5;
        for (int n = 0; n < 1500; n++) begin
            p_true = 72.5 - 4.0 * n / 1500.0;
            apply(code(0.3 * p_true, p_true, 0.47 * p_true));
        end
        repeat (60) @(posedge clk);
        p_measured = period / 256.0;
        $display("high time only, P drifting to %.2f: period %.2f", p_true, p_measured);
        if (p_measured - p_true > 1.0 || p_true - p_measured > 1.0) begin
            $display("FAIL high time only: period %f, want %f", p_measured, p_true);
            failures++;
        end
        for (int n = 0; n < 1500; n++) begin
            p_true = 68.5 + 4.0 * n / 1500.0;
            apply(code(0.83 * p_true, p_true, 0.47 * p_true));
        end
        repeat (60) @(posedge clk);
        p_measured = period / 256.0;
        $display("low time only, P drifting to %.2f: period %.2f", p_true, p_measured);
        if (p_measured - p_true > 1.0 || p_true - p_measured > 1.0) begin
            $display("FAIL low time only: period %f, want %f", p_measured, p_true);
            failures++;
        end
        jitter = 0.0;

        // the divider rests while the period stands
        repeat (100) apply(code(0.83 * p_true, p_true, 0.47 * p_true));
        busy_cycles = 0;
        for (int n = 0; n < 300; n++) begin
            apply(code(0.83 * p_true, p_true, 0.47 * p_true));
            busy_cycles += dut.busy;
        end
        $display("divider busy %0d of 300 cycles with the period standing", busy_cycles);
        if (busy_cycles != 0) begin
            $display("FAIL the divider runs while the period stands");
            failures++;
        end

        if (failures != 0)
            $fatal(1, "tdc_decode_tb: %0d failures", failures);
        $display("PASS tdc_decode_tb");
        $finish;
    end

endmodule
