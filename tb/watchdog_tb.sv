// ============================================================================
//  watchdog_tb.sv         Missing-reference flag, outage length and gap pulse
// ============================================================================

`timescale 1ps/1fs

module watchdog_tb;

    logic        clk = 1'b0, rst_n = 1'b0;
    logic        ckv32 = 1'b0, ckv32_rst_n = 1'b0;
    logic        gap, missing, outage_toggle, long_outage;
    logic [15:0] last_outage;

    watchdog dut (.*);

    real ckv32_half = 8000.0;
    initial forever #(ckv32_half) ckv32 = ~ckv32;

    int failures = 0, gaps = 0, missing_rises = 0;

    always @(posedge clk)
        if (gap)
            gaps++;
    always @(posedge missing)
        missing_rises++;

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    // reference periods of the loop clock, the last few skipped
    task automatic periods(input int count, input logic skip);
        repeat (count) begin
            if (!skip)
                clk = 1'b1;
            #5000;
            clk = 1'b0;
            #5000;
        end
    endtask

    task automatic gap_case(input int missing_periods, input real half_ps);
        int   gaps_before, rises_before;
        logic toggle_before;
        ckv32_half = half_ps;
        periods(200, 1'b0);
        gaps_before   = gaps;
        rises_before  = missing_rises;
        toggle_before = outage_toggle;
        periods(missing_periods, 1'b1);
        periods(20, 1'b0);
        $display("gap of %3d periods, CKV/32 %.1f ns: flagged %0d, gap pulses %0d, outage %0d samples, long %0d",
                 missing_periods, 2.0 * half_ps / 1000.0, missing_rises - rises_before, gaps - gaps_before,
                 last_outage, long_outage);
        if (missing_periods >= 5) begin
            check(missing_rises - rises_before == 1, "an outage of 5 or more periods is flagged once");
            check(gaps - gaps_before == 1, "one gap pulse in the loop clock after the outage");
            check(outage_toggle != toggle_before, "the outage toggle flips");
            check(last_outage + 16'd4 >= 16'($rtoi(missing_periods * 10000.0 / (2.0 * half_ps)))
                  && last_outage <= 16'($rtoi(missing_periods * 10000.0 / (2.0 * half_ps))) + 16'd2,
                  "outage length in samples");
        end
        if (missing_periods <= 1)
            check(missing_rises == rises_before && gaps == gaps_before, "a single missing period is not flagged");
        check(!missing, "the flag clears when the reference returns");
    endtask

    initial begin
        // reset with both clocks running
        periods(4, 1'b0);
        rst_n = 1'b1;
        ckv32_rst_n = 1'b1;

        // no false flag over the CKV/32 range and its phases
        for (int k = 0; k < 6; k++) begin
            ckv32_half = 6950.0 + 210.0 * k;
            periods(1000 + 7 * k, 1'b0);
        end
        check(missing_rises == 0 && gaps == 0, "no flag while the reference runs");

        gap_case(1, 6950.0);
        gap_case(1, 8000.0);
        gap_case(5, 6950.0);
        gap_case(5, 8000.0);
        gap_case(16, 7500.0);
        check(!long_outage, "short outages are not long");
        gap_case(100, 8000.0);
        gap_case(200, 7000.0);
        check(long_outage, "an outage of 2 us is long");

        if (failures != 0)
            $fatal(1, "watchdog_tb: %0d failures", failures);
        $display("PASS watchdog_tb");
        $finish;
    end

endmodule
