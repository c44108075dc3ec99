// ============================================================================
//  knipl_reset_tb.sv      Reset test: no unknown output after reset
// ============================================================================

`timescale 1ps/1fs

module knipl_reset_tb;

    logic        ckr = 1'b0, fref = 1'b0, ckv32 = 1'b0;
    logic        rst_n = 1'b0;
    logic [87:0] q = '0;
    logic [5:0]  count_rise = '0, count_fall = '0;
    logic [20:0] fcw = 21'h144000;                   // 20.25
    logic        preset_en = 1'b0;
    logic [4:0]  preset_pvt = 5'd11;
    logic [5:0]  preset_acq = 6'd30;
    logic [15:0] preset_trk = 16'h7800;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = '0;
    logic [31:0] reg_write_data = '0, reg_read_data;
    logic [4:0]  pvt;
    logic [5:0]  acq;
    logic [15:0] trk, phase_error;
    logic        arm, en, locked;
    logic [1:0]  gear;

    knipl_logic dut (.*);

    // ------------------------------------------------------------------------
    //  Clocks and words
    // ------------------------------------------------------------------------
    // FREF at 100 MHz, CKR 0.45 ns behind it, CKV/32 at 16 ns on its own
    // phase. The TDC code shows a 59-step period whose phase walks, so that
    // every word is known but the loop does real work.

    real phase = 0.3;
    always begin
        for (int k = 0; k < 88; k++) begin
            real at;
            at   = phase + k / 58.8;
            q[k] = (at - $floor(at)) < 0.5;
        end
        count_rise = 6'($rtoi($ceil(phase)) % 64);
        count_fall = ($ceil(phase) - phase < 0.5) ? 6'(count_rise + 1) : count_rise;
        fref = 1'b1;
        #450  ckr = 1'b1;
        #4550 fref = 1'b0;
        #450  ckr = 1'b0;
        #4550;
        phase = phase + 20.25 + 0.003;
    end

    initial begin
        #3700;
        forever #8000 ckv32 = ~ckv32;
    end

    // ------------------------------------------------------------------------
    //  Checks
    // ------------------------------------------------------------------------
    // Every output bit is sampled after each falling CKR edge, when the loop
    // has updated, from the end of reset on. The count is the largest number
    // of unknown bits seen at any sample.

    int unknown = 0, samples = 0;

    function automatic int unknown_bits(input logic [79:0] outputs);
        int bits = 0;
        for (int k = 0; k < 80; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                bits++;
        return bits;
    endfunction

    task automatic sample_outputs(input int cycles);
        repeat (cycles) begin
            @(negedge ckr);
            #600;
            samples++;
            if (unknown_bits({pvt, acq, trk, arm, en, gear, locked, phase_error, reg_read_data}) > unknown)
                unknown = unknown_bits({pvt, acq, trk, arm, en, gear, locked, phase_error, reg_read_data});
        end
    endtask

    initial begin
        // the count itself, on a known pattern
        if (unknown_bits({8'hxz, 72'h0}) != 8 || unknown_bits({4'b10x1, 76'h0}) != 1)
            $fatal(1, "knipl_reset_tb: the unknown-bit count is wrong");

        // reset with the clocks running, released clear of their edges, then a normal start
        repeat (4) @(posedge fref);
        #2000 rst_n = 1'b1;
        sample_outputs(300);

        // again with a preset start
        rst_n     = 1'b0;
        preset_en = 1'b1;
        repeat (4) @(posedge fref);
        #2000 rst_n = 1'b1;
        sample_outputs(100);

        $display("logic.unknown_outputs = %0d", unknown);
        $display("logic.reset_samples = %0d", samples);
        if (unknown != 0)
            $fatal(1, "knipl_reset_tb: %0d outputs unknown after reset", unknown);
        $display("PASS knipl_reset_tb");
        $finish;
    end

endmodule
