// ============================================================================
//  activity_replay.sv     Replays recorded port traffic on the netlist
// ============================================================================

`timescale 1ps/1fs

// Drives the synthesised netlist with the inputs that activity_record wrote,
// checks every recorded output and dumps the window's activity.
module activity_replay;

    localparam int INPUTS  = 190;
    localparam int OUTPUTS = 80;

    reg  [INPUTS-1:0]  inputs = '0;
    wire [OUTPUTS-1:0] outputs;

    wire        ckr, fref, ckv32, rst_n, preset_en, reg_write, arm, en, locked;
    wire [20:0] fcw;
    wire [87:0] q;
    wire [5:0]  count_rise, count_fall, preset_acq, acq;
    wire [4:0]  preset_pvt, pvt;
    wire [15:0] preset_trk, trk, phase_error;
    wire [3:0]  reg_address;
    wire [31:0] reg_write_data, reg_read_data;
    wire [1:0]  gear;

    assign {ckr, fref, ckv32, rst_n, fcw, q, count_rise, count_fall, preset_en, preset_pvt,
            preset_acq, preset_trk, reg_write, reg_address, reg_write_data} = inputs;
    assign outputs = {pvt, acq, trk, arm, en, gear, locked, phase_error, reg_read_data};

    knipl_logic dut (
        .ckr (ckr), .fref (fref), .ckv32 (ckv32), .rst_n (rst_n),
        .q (q), .count_rise (count_rise), .count_fall (count_fall),
        .fcw (fcw), .preset_en (preset_en), .preset_pvt (preset_pvt),
        .preset_acq (preset_acq), .preset_trk (preset_trk),
        .reg_write (reg_write), .reg_address (reg_address),
        .reg_write_data (reg_write_data), .reg_read_data (reg_read_data),
        .pvt (pvt), .acq (acq), .trk (trk), .arm (arm), .en (en),
        .gear (gear), .locked (locked), .phase_error (phase_error)
    );

    string              path = "stimulus.txt";
    string              vcd  = "activity.vcd";
    integer             file, fields, mismatches, compared;
    reg [7:0]           kind;
    longint             at;
    reg [INPUTS-1:0]    value;
    reg                 started, ended;

    initial begin
        void'($value$plusargs("stimulus=%s", path));
        void'($value$plusargs("vcd=%s", vcd));
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "activity_replay: cannot read %s", path);
        mismatches = 0;
        compared   = 0;
        started    = 1'b0;
        ended      = 1'b0;

        while (!ended) begin
            fields = $fscanf(file, " %c %d", kind, at);
            if (fields != 2)
                $fatal(1, "activity_replay: %s ends before its window", path);
            if (at < $time)
                $fatal(1, "activity_replay: time %0d runs backwards", at);
            #(at - $time);
            case (kind)
                "I": begin
                    if ($fscanf(file, " %h", value) != 1)
                        $fatal(1, "activity_replay: unreadable inputs at %0d", at);
                    inputs = value;
                end
                "O": begin
                    if ($fscanf(file, " %h", value) != 1)
                        $fatal(1, "activity_replay: unreadable outputs at %0d", at);
                    compared++;
                    if (outputs !== value[OUTPUTS-1:0]) begin
                        mismatches++;
                        if (mismatches <= 5)
                            $display("activity_replay: outputs %h, recorded %h at %0d ps",
                                     outputs, value[OUTPUTS-1:0], at);
                    end
                end
                "S": begin
                    $dumpfile(vcd);
                    $dumpvars(2, dut);
                    started = 1'b1;
                end
                "E": ended = 1'b1;
                default: $fatal(1, "activity_replay: unknown record '%c' at %0d", kind, at);
            endcase
        end

        if (!started || compared == 0 || mismatches != 0)
            $fatal(1, "activity_replay: %0d of %0d output samples differ from the RTL",
                   mismatches, compared);
        $display("PASS activity_replay: %0d output samples equal to the RTL", compared);
        $finish;
    end

endmodule
