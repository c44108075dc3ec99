// ============================================================================
//  regs_tb.sv             Register port, FCW range and loop-clock shadows
// ============================================================================

`timescale 1ps/1fs

module regs_tb;

    logic        fref = 1'b0, fref_rst_n = 1'b0, clk = 1'b0, rst_n = 1'b0;
    logic [20:0] fcw_strap = 21'h144000;
    logic        write = 1'b0;
    logic [3:0]  address = '0;
    logic [31:0] write_data = '0, read_data;
    logic [23:0] loop_status = 24'h5A5A5A;
    logic [15:0] cal_n_trk = 16'd31473, cal_step_ratio = 16'd320;
    logic        missing = 1'b0, long_outage = 1'b0, outage_toggle = 1'b0;
    logic [15:0] last_outage = '0;
    logic        fcw_load, cal_enable, override;
    logic [20:0] fcw;
    logic [7:0]  dwell_pvt, dwell_acq, alpha;
    logic [3:0]  integral_shift;
    logic [11:0] lock_limit, loss_limit;
    logic [4:0]  override_pvt, override_cells;
    logic [5:0]  override_acq;

    regs dut (.*);

    // FREF, and the loop clock on the falling CKR edge 5.45 ns after it
    int loads = 0;
    always begin
        fref = 1'b1;
        #5000 fref = 1'b0;
        #450  clk = 1'b1;
        #4550 clk = 1'b0;
    end
    always @(posedge clk)
        if (fcw_load)
            loads++;

    int failures = 0;

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    // bus cycles driven a quarter period after FREF
    task automatic write_register(input logic [3:0] where, input logic [31:0] data);
        @(posedge fref) #2500;
        write = 1'b1;
        address = where;
        write_data = data;
        @(posedge fref) #2500;
        write = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] where, output logic [31:0] data);
        @(posedge fref) #2500;
        address = where;
        @(posedge fref) #2500;
        data = read_data;
    endtask

    task automatic settle();
        repeat (6) @(posedge clk);
    endtask

    logic [31:0] value;

    initial begin
        repeat (3) @(posedge fref);
        fref_rst_n = 1'b1;
        rst_n = 1'b1;
        settle();

        // the strap FCW is loaded as reset ends
        check(loads == 1 && fcw == 21'h144000, "strap FCW loaded once");
        read_register(4'h6, value);
        check(!value[8], "strap in range not flagged");

        // refused writes leave the FCW and set the flag
        write_register(4'h1, 32'h00150000);          // 21.0
        write_register(4'h1, 32'h00137FFF);          // just under 19.5
        write_register(4'h1, 32'h80144000);          // bits above the FCW
        settle();
        check(loads == 1 && fcw == 21'h144000, "refused FCW not loaded");
        read_register(4'h6, value);
        check(value[8], "refused FCW flagged");
        read_register(4'h1, value);
        check(value == 32'h00144000, "FCW register kept");

        // both range ends are taken, and an accepted FCW clears the flag
        write_register(4'h1, 32'h00138000);          // 19.5
        settle();
        check(loads == 2 && fcw == 21'h138000, "19.5 loaded");
        write_register(4'h1, 32'h00148000);          // 20.5
        settle();
        check(loads == 3 && fcw == 21'h148000, "20.5 loaded");
        read_register(4'h6, value);
        check(!value[8], "flag cleared by an accepted FCW");

        // configuration reaches the shadows without an FCW load
        write_register(4'h2, 32'h0000_8040);
        write_register(4'h3, 32'h0000_070C);
        write_register(4'h4, 32'h0333_00A0);
        write_register(4'h5, {1'b1, 10'b0, 5'd20, 2'b0, 6'd40, 3'b0, 5'd3});
        settle();
        check(dwell_pvt == 8'h40 && dwell_acq == 8'h80, "dwells");
        check(alpha == 8'd12 && integral_shift == 4'd7, "gain");
        check(lock_limit == 12'h0A0 && loss_limit == 12'h333, "thresholds");
        check(override && override_pvt == 5'd3 && override_acq == 6'd40 && override_cells == 5'd16,
              "override, cells clamped to 16");
        check(loads == 3, "configuration does not load an FCW");
        read_register(4'h5, value);
        check(value[31] && value[20:16] == 5'd16, "override read back");

        // status and calibration reads
        read_register(4'h7, value);
        check(value == {16'd320, 16'd31473}, "calibration read");
        read_register(4'h9, value);
        check(value == {11'b0, loop_status[23:19], 2'b0, loop_status[18:13], 3'b0, loop_status[12:8]}, "codes read");

        // an outage report is taken when its toggle flips
        last_outage = 16'd77;
        missing = 1'b1;
        repeat (4) @(posedge fref);
        read_register(4'h6, value);
        check(value[9], "missing reference read");
        missing = 1'b0;
        long_outage = 1'b1;
        outage_toggle = 1'b1;
        repeat (4) @(posedge fref);
        read_register(4'h8, value);
        check(value[15:0] == 16'd77 && value[23:16] == 8'd1, "outage length and count");
        read_register(4'h6, value);
        check(value[10] && !value[9], "long outage flag");

        // an out-of-range strap is refused and the default kept
        fcw_strap = 21'h100000;
        fref_rst_n = 1'b0;
        rst_n = 1'b0;
        repeat (2) @(posedge fref);
        fref_rst_n = 1'b1;
        rst_n = 1'b1;
        settle();
        check(fcw == 21'h140000, "default FCW after a refused strap");
        read_register(4'h6, value);
        check(value[8], "refused strap flagged");

        if (failures != 0)
            $fatal(1, "regs_tb: %0d failures", failures);
        $display("PASS regs_tb");
        $finish;
    end

endmodule
