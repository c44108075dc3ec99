// ============================================================================
//  sequencer_tb.sv        Gear order, dwell counts, relock and presets
// ============================================================================

`timescale 1ns/1ps

module sequencer_tb;

    localparam logic [2:0] MODE_IDLE   = 3'd0;
    localparam logic [2:0] MODE_PVT    = 3'd1;
    localparam logic [2:0] MODE_ACQ    = 3'd2;
    localparam logic [2:0] MODE_CAL    = 3'd3;
    localparam logic [2:0] MODE_TRK    = 3'd4;
    localparam logic [2:0] MODE_MANUAL = 3'd5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       fcw_load = 1'b0, override = 1'b0, cal_enable = 1'b1;
    logic [7:0] dwell_pvt = 8'd64, dwell_acq = 8'd128;
    logic       preset_en = 1'b0, ready = 1'b1;
    logic       restart_taken;
    logic       cal_done = 1'b0, locked = 1'b0, lost = 1'b0, pvt_close = 1'b1;
    logic [2:0] mode_now, mode_next, mode_target;
    logic       handoff_pending, handoff_waiting;
    logic [1:0] gear;
    logic       en;

    sequencer dut (.*);

    // the phase detector takes a handoff on the next word with edges
    logic edges = 1'b1;
    assign restart_taken = handoff_pending && edges;

    always #5 clk = ~clk;

    int failures = 0;

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    // words spent in each mode until a mode is reached or a limit passes
    int words_in [8];
    task automatic run_until(input logic [2:0] mode, input int limit);
        for (int k = 0; k < 8; k++)
            words_in[k] = 0;
        for (int n = 0; n < limit && !(mode_now == mode && !handoff_waiting); n++) begin
            @(negedge clk);
            words_in[mode_now]++;
        end
    endtask

    task automatic load_fcw();
        @(negedge clk);
        fcw_load = 1'b1;
        @(negedge clk);
        fcw_load = 1'b0;
    endtask

    initial begin
        repeat (3) @(posedge clk);
        check(mode_now == MODE_IDLE && gear == 2'd0 && !en, "reset state");
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        check(mode_now == MODE_IDLE, "idle until an FCW is loaded");

        // start, PVT then acquisition then calibration
        load_fcw();
        // a gear lasts its dwell and the cycle of the registered ready flag
        run_until(MODE_CAL, 400);
        check(words_in[MODE_PVT] == 65, $sformatf("PVT dwell %0d words", words_in[MODE_PVT]));
        check(words_in[MODE_ACQ] == 129, $sformatf("acquisition dwell %0d words", words_in[MODE_ACQ]));
        check(mode_now == MODE_CAL && gear == 2'd2, "calibration after acquisition");

        // no handoff while the gains are not ready
        ready = 1'b0;
        @(negedge clk) cal_done = 1'b1;
        @(negedge clk) cal_done = 1'b0;
        repeat (20) @(negedge clk);
        check(mode_now == MODE_CAL && handoff_waiting && mode_target == MODE_TRK, "handoff waits for the gains");
        ready = 1'b1;
        run_until(MODE_TRK, 10);
        check(mode_now == MODE_TRK && gear == 2'd3, "tracking after calibration");
        check(!en, "gate closed before the first lock");

        // the first lock opens the gate, which then stays open
        @(negedge clk) locked = 1'b1;
        @(negedge clk) locked = 1'b0;
        check(en, "gate open at the first lock");

        // loss of lock re-acquires without a new calibration
        @(negedge clk) lost = 1'b1;
        @(negedge clk) lost = 1'b0;
        run_until(MODE_TRK, 400);
        check(words_in[MODE_ACQ] == 129 && words_in[MODE_CAL] == 0, "re-acquisition skips calibration");
        check(en, "gate open through a re-acquisition");

        // an FCW load restarts at PVT and calibrates again, the gate open
        load_fcw();
        run_until(MODE_CAL, 400);
        check(words_in[MODE_PVT] == 65 && mode_now == MODE_CAL, "FCW load restarts at PVT");
        check(en, "gate open through an FCW relock");

        // without calibration enabled, acquisition hands over to tracking
        cal_enable = 1'b0;
        load_fcw();
        run_until(MODE_PVT, 10);
        run_until(MODE_TRK, 400);
        check(words_in[MODE_CAL] == 0 && mode_now == MODE_TRK, $sformatf("calibration disabled, %0d words calibrating, mode %0d", words_in[MODE_CAL], mode_now));
        cal_enable = 1'b1;

        // the PVT gear stays past its dwell until a step moves the code by at
        // most one, and leaves at the latest when the dwell count saturates
        pvt_close = 1'b0;
        load_fcw();
        run_until(MODE_ACQ, 100);
        check(mode_now == MODE_PVT && !handoff_waiting, "PVT held past its dwell while steps are large");
        @(negedge clk) pvt_close = 1'b1;
        run_until(MODE_ACQ, 10);
        check(mode_now == MODE_ACQ, "PVT hands over once a step is small");
        pvt_close = 1'b0;
        load_fcw();
        run_until(MODE_ACQ, 300);
        check(mode_now == MODE_ACQ && words_in[MODE_PVT] == 257, $sformatf("PVT left after %0d words without a small step", words_in[MODE_PVT]));
        pvt_close = 1'b1;
        run_until(MODE_TRK, 400);

        // manual codes, and back to PVT when released
        @(negedge clk) override = 1'b1;
        repeat (3) @(negedge clk);
        check(mode_now == MODE_MANUAL && gear == 2'd0, "manual codes");
        @(negedge clk) override = 1'b0;
        run_until(MODE_PVT, 10);
        check(mode_now == MODE_PVT, "PVT after manual codes");

        // a handoff waits for a word with edges
        edges = 1'b0;
        run_until(MODE_ACQ, 100);
        check(mode_now == MODE_PVT && handoff_pending, "handoff waits for edges");
        edges = 1'b1;
        run_until(MODE_ACQ, 10);
        check(mode_now == MODE_ACQ, "handoff on the first word with edges");

        // preset start goes straight to tracking with the gate open
        rst_n = 1'b0;
        preset_en = 1'b1;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        load_fcw();
        run_until(MODE_TRK, 10);
        check(mode_now == MODE_TRK && en, "preset start in tracking, gate open");

        if (failures != 0)
            $fatal(1, "sequencer_tb: %0d failures", failures);
        $display("PASS sequencer_tb");
        $finish;
    end

endmodule
