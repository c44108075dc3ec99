// ============================================================================
//  dsm2_tb.sv             MASH 1-1 mean and output range
// ============================================================================

`timescale 1ns/1ps

module dsm2_tb;

    localparam int CYCLES = 4096;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        run = 1'b0;
    logic        step = 1'b1;
    logic [20:0] value = 21'h80000;
    logic [4:0]  count;
    logic [15:0] cells;

    dsm2 dut (.*);

    always #5 clk = ~clk;

    int failures = 0;

    // one constant input for CYCLES cycles
    task automatic mean_of(input real wanted);
        real    sum, mean;
        int     low, high, whole;
        value = 21'($rtoi(wanted * 65536.0));
        whole = value[20:16];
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
        if (mean - value / 65536.0 > 1e-3 || value / 65536.0 - mean > 1e-3) begin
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

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        mean_of(8.0);
        mean_of(8.1234);
        mean_of(8.5);
        mean_of(7.9);
        mean_of(6.0 + 1.0 / 3.0);
        mean_of(9.001);
        mean_of(10.999);

        // held cycles keep the output
        value = 21'($rtoi(8.37 * 65536.0));
        run   = 1'b1;
        repeat (20) @(posedge clk);
        #1;
        step = 1'b0;
        begin
            logic [4:0] kept;
            kept = count;
            repeat (5) begin
                @(posedge clk);
                #1;
                if (count != kept) begin
                    $display("FAIL hold: count moved from %0d to %0d", kept, count);
                    failures++;
                end
            end
        end
        step = 1'b1;

        // out of the tracking gear the integer passes straight
        run   = 1'b0;
        value = 21'($rtoi(11.7 * 65536.0));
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
