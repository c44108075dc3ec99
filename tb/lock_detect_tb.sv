// ============================================================================
//  lock_detect_tb.sv      Lock after 64 clean words, loss after 4 bad ones
// ============================================================================

`timescale 1ns/1ps

module lock_detect_tb;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               tracking = 1'b1, valid = 1'b0;
    logic signed [21:0] phe = '0;
    logic [11:0]        lock_limit = 12'd160, loss_limit = 12'd819;
    logic               locked, lost;

    lock_detect dut (.*);

    always #5 clk = ~clk;

    int failures = 0, lost_pulses = 0;

    always @(posedge clk)
        if (lost)
            lost_pulses++;

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    // words with a phase error in 2^-12 periods
    // each word is taken at the rising edge after it is set
    task automatic words(input int count, input int error_4096);
        repeat (count) begin
            @(negedge clk);
            phe   = 22'(error_4096 * 16);
            valid = 1'b1;
            @(posedge clk);
        end
        @(negedge clk);
        valid = 1'b0;
    endtask

    int locked_after;

    initial begin
        repeat (2) @(posedge clk);
        rst_n = 1'b1;

        // 63 clean words do not lock, the 64th does, on either sign
        words(63, 150);
        #1;
        check(!locked, "no lock after 63 words");
        words(1, -150);
        #1;
        check(locked, "lock after 64 words");

        // a word over the lock limit restarts the count
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        words(40, 100);
        words(1, 170);
        words(40, -100);
        #1;
        check(!locked, "a bad word restarts the lock count");
        words(24, 100);
        #1;
        check(locked, "lock after 64 clean words");

        // invalid words hold the counts
        repeat (10) begin
            @(negedge clk) phe = 22'(2000 * 16);
        end
        #1;
        check(locked && lost_pulses == 0, "invalid words do nothing");

        // three words over the loss limit keep the lock, four lose it
        words(3, 830);
        words(1, 10);
        words(3, -830);
        #1;
        check(locked && lost_pulses == 0, "three bad words keep the lock");
        words(1, -830);
        #1;
        check(!locked && lost_pulses + int'(lost) == 1, "the fourth bad word loses the lock");

        // words between the limits neither lock nor lose
        words(100, 500);
        #1;
        check(!locked && lost_pulses == 1, "between the limits");

        // leaving the tracking gear clears the lock
        words(64, 0);
        #1;
        check(locked, "locked again");
        tracking = 1'b0;
        @(posedge clk) #1;
        check(!locked && lost_pulses == 1, "no lock outside tracking, and no loss pulse");

        if (failures != 0)
            $fatal(1, "lock_detect_tb: %0d failures", failures);
        $display("PASS lock_detect_tb");
        $finish;
    end

endmodule
