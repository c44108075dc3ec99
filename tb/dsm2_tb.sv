// ============================================================================
//  dsm2_tb.sv             MASH 1-1 mean and output range
// ============================================================================

`timescale 1ns/1ps

module dsm2_tb;

    localparam int CYCLES = 4096;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               run = 1'b0;
    logic               hold = 1'b0;
    logic [4:0]         start = 5'd5;
    logic signed [26:0] value = 27'sh0080000;
    logic [4:0]         count;
    logic [15:0]        cells;

    dsm2 dut (.*);

    always #5 clk = ~clk;

    int failures = 0;

    // one constant input for CYCLES cycles
    task automatic mean_of(input real wanted);
        real    sum, mean;
        int     low, high, whole;
        value = 27'($rtoi(wanted * 65536.0));
        whole = value[26:16];
        run   = 1'b1;
        sum   = 0.0;
        low   = 99;
        high  = -99;
        repeat (8) @(posedge clk);
        for (int n = 0; n < CYCLES; n++) begin
            @(posedge clk);
            #1;
            sum += count;
            if (int'(count) - whole < low)
                low = int'(count) - whole;
            if (int'(count) - whole > high)
                high = int'(count) - whole;
            if ($countones(cells) != count || cells != 16'((32'd1 << count) - 1)) begin
                $display("FAIL %f: cells %b for count %0d", wanted, cells, count);
                failures++;
            end
        end
        mean = sum / CYCLES;
        // the accumulators take 12 fraction bits
        if (mean - value / 65536.0 > 4e-4 || value / 65536.0 - mean > 4e-4) begin
            $display("FAIL %f: mean %f", wanted, mean);
            failures++;
        end
        if (low < -1 || high > 2) begin
            $display("FAIL %f: output from %0d to %0d around the integer", wanted, low, high);
            failures++;
        end
        $display("input %9.6f  mean %9.6f  range %0d to %0d", value / 65536.0, mean, low, high);
        run = 1'b0;
        @(posedge clk);
    endtask

    task automatic mean_clamp(input real wanted, input int expect_count);
        value = 27'($rtoi(wanted * 65536.0));
        run   = 1'b1;
        repeat (8) @(posedge clk);
        #1;
        if (count != 5'(expect_count) || $countones(cells) != expect_count) begin
            $display("FAIL %f: count %0d, want %0d", wanted, count, expect_count);
            failures++;
        end
        run = 1'b0;
        @(posedge clk);
    endtask

    initial begin
        // the start value under reset, and kept while held
        repeat (3) @(posedge clk);
        hold = 1'b1;
        #1 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        if (count != 5'd5 || cells != 16'h001F) begin
            $display("FAIL start: count %0d, cells %b, want 5 held", count, cells);
            failures++;
        end
        hold = 1'b0;

        mean_of(8.0);
        mean_of(8.1234);
        mean_of(8.5);
        mean_of(7.9);
        mean_of(6.0 + 1.0 / 3.0);
        mean_of(9.001);
        mean_of(10.999);
        mean_of(3.0 + 1.0 / 7.0);
        mean_of(13.6);

        // out of range inputs clamp to the bank
        mean_clamp(-3.0, 0);
        mean_clamp(19.5, 16);

        // out of the tracking gear the integer passes straight
        run   = 1'b0;
        value = 27'($rtoi(11.0 * 65536.0));
        repeat (2) @(posedge clk);
        #1;
        if (count != 5'd11) begin
            $display("FAIL idle: count %0d, want 11", count);
            failures++;
        end

        if (failures != 0)
            $fatal(1, "dsm2_tb: %0d failures", failures);
        $display("PASS dsm2_tb");
        $finish;
    end

endmodule
