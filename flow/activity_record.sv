// ============================================================================
//  activity_record.sv     Records the logic bench's port traffic
// ============================================================================

`timescale 1ps/1fs

// Second top module beside knipl_logic_tb. It writes every change of the
// logic's inputs, the outputs at each rising CKR edge (mid-way between the
// loop's falling edges) from the first loop clock on, and the bounds of a
// window in the locked tracking gear, then ends the run.
module activity_record;

    localparam int INPUTS  = 190;
    localparam int OUTPUTS = 80;

    int    settle = 100;             // CKR cycles in tracking before the window
    int    window = 200;             // CKR cycles in the window
    string path   = "stimulus.txt";
    int    file;

    wire [INPUTS-1:0] inputs = {
        knipl_logic_tb.ckr,         knipl_logic_tb.fref,           knipl_logic_tb.ckv32,
        knipl_logic_tb.rst_n,       knipl_logic_tb.fcw,            knipl_logic_tb.q,
        knipl_logic_tb.count_rise,  knipl_logic_tb.count_fall,     knipl_logic_tb.preset_en,
        knipl_logic_tb.preset_pvt,  knipl_logic_tb.preset_acq,     knipl_logic_tb.preset_trk,
        knipl_logic_tb.reg_write,   knipl_logic_tb.reg_address,    knipl_logic_tb.reg_write_data
    };

    wire [OUTPUTS-1:0] outputs = {
        knipl_logic_tb.pvt,    knipl_logic_tb.acq,         knipl_logic_tb.trk,
        knipl_logic_tb.arm,    knipl_logic_tb.en,          knipl_logic_tb.gear,
        knipl_logic_tb.locked, knipl_logic_tb.phase_error, knipl_logic_tb.reg_read_data
    };

    initial begin
        void'($value$plusargs("stimulus=%s", path));
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("window=%d", window));
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "activity_record: cannot write %s", path);
    end

    always @(inputs)
        $fwrite(file, "I %0d %h\n", $time, inputs);

    // The code registers take their start values by a synchronous reset, so
    // the outputs are compared from the first loop clock edge on.
    logic loop_clocked = 1'b0;
    always @(negedge knipl_logic_tb.ckr)
        loop_clocked <= 1'b1;

    always @(posedge knipl_logic_tb.ckr)
        if (loop_clocked)
            $fwrite(file, "O %0d %h\n", $time, outputs);

    // window in the locked tracking gear
    initial begin
        wait (knipl_logic_tb.gear == 2'd3);
        repeat (settle) @(posedge knipl_logic_tb.ckr);
        $fwrite(file, "S %0d\n", $time);
        repeat (window) @(posedge knipl_logic_tb.ckr);
        $fwrite(file, "E %0d\n", $time);
        $fflush(file);
        $display("activity_record: window of %0d cycles from %0d ps, phase error %0d",
                 window, $time, $signed(knipl_logic_tb.phase_error));
        $finish;
    end

endmodule
