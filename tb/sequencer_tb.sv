// ============================================================================
//  sequencer_tb.sv        Gear order, dwell counts and preset start
// ============================================================================

`timescale 1ns/1ps

module sequencer_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       update = 1'b0;
    logic       preset_en = 1'b0;
    logic [1:0] gear, gear_now;
    logic       start, to_acq, to_trk, restart, en;

    sequencer dut (.*);

    always #5 clk = ~clk;

    int failures = 0;

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    // cycles of each gear's computations, and the restarts seen
    int cycles_in [4];
    int restarts;
    int order [$];

    task automatic run(input int cycles, input int skip_every);
        for (int k = 0; k < 4; k++)
            cycles_in[k] = 0;
        restarts = 0;
        order.delete();
        for (int n = 0; n < cycles; n++) begin
            @(negedge clk);
            update = (skip_every == 0) || (n % skip_every != 0);
            #1;
            if (update) begin
                cycles_in[gear_now]++;
                if (restart)
                    restarts++;
                if (order.size() == 0 || order[$] != gear_now)
                    order.push_back(gear_now);
                check(restart == (start | to_acq | to_trk), "restart on every handoff");
                check(en == (gear == 2'd3), "enable set with the tracking gear");
            end
            @(posedge clk);
            #1;
            update = 1'b0;
        end
    endtask

    initial begin

        // normal start, PVT then acquisition then tracking
        repeat (3) @(posedge clk);
        check(gear == 2'd0 && !en, "reset gear");
        rst_n = 1'b1;
        run(400, 0);
        check(order.size() == 3 && order[0] == 1 && order[1] == 2 && order[2] == 3, "gear order");
        check(cycles_in[1] == 64, $sformatf("PVT dwell %0d cycles", cycles_in[1]));
        check(cycles_in[2] == 128, $sformatf("acquisition dwell %0d cycles", cycles_in[2]));
        check(restarts == 3, $sformatf("%0d restarts", restarts));
        check(gear == 2'd3 && en, "ends in tracking with the gate enabled");

        // the dwell counts processed cycles only
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        run(600, 5);
        check(cycles_in[1] == 64, $sformatf("PVT dwell %0d processed cycles", cycles_in[1]));
        check(cycles_in[2] == 128, $sformatf("acquisition dwell %0d processed cycles", cycles_in[2]));

        // preset start goes straight to tracking
        rst_n = 1'b0;
        preset_en = 1'b1;
        repeat (2) @(posedge clk);
        check(gear == 2'd0, "reset gear with preset");
        rst_n = 1'b1;
        run(50, 0);
        check(order.size() == 1 && order[0] == 3, "preset start in tracking");
        check(restarts == 1, "preset start restarts once");
        check(cycles_in[1] == 0 && cycles_in[2] == 0, "no PVT or acquisition cycle");

        if (failures != 0)
            $fatal(1, "sequencer_tb: %0d failures", failures);
        $display("PASS sequencer_tb");
        $finish;
    end

endmodule
