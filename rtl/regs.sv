// ============================================================================
//  regs.sv                Register file on FREF and its loop-clock shadows
// ============================================================================

module regs (
    // register port, FREF
    input  logic        fref,
    input  logic        fref_rst_n,
    input  logic [20:0] fcw_strap,          // FCW loaded as reset ends
    input  logic        write,
    input  logic [3:0]  address,
    input  logic [31:0] write_data,
    output logic [31:0] read_data,

    // status, loop clock and CKV/32
    input  logic [23:0] loop_status,        // status 7:0, PVT 12:8, acquisition 18:13, cells 23:19
    input  logic [15:0] cal_n_trk,
    input  logic [15:0] cal_step_ratio,
    input  logic        missing,
    input  logic        long_outage,
    input  logic        outage_toggle,
    input  logic [15:0] last_outage,

    // shadows, loop clock
    input  logic        clk,
    input  logic        rst_n,
    output logic        fcw_load,           // pulse, an FCW was loaded
    output logic [20:0] fcw,
    output logic        cal_enable,
    output logic [7:0]  dwell_pvt,
    output logic [7:0]  dwell_acq,
    output logic [7:0]  alpha,
    output logic [3:0]  integral_shift,     // rho = alpha 2^-integral_shift
    output logic [11:0] lock_limit,
    output logic [11:0] loss_limit,
    output logic        override,
    output logic [4:0]  override_pvt,
    output logic [5:0]  override_acq,
    output logic [4:0]  override_cells
);

    // ------------------------------------------------------------------------
    //  Register map
    // ------------------------------------------------------------------------

    localparam logic [3:0] ADDRESS_CONTROL   = 4'h0;
    localparam logic [3:0] ADDRESS_FCW       = 4'h1;
    localparam logic [3:0] ADDRESS_DWELL     = 4'h2;
    localparam logic [3:0] ADDRESS_GAIN      = 4'h3;
    localparam logic [3:0] ADDRESS_LOCK      = 4'h4;
    localparam logic [3:0] ADDRESS_OVERRIDE  = 4'h5;
    localparam logic [3:0] ADDRESS_STATUS    = 4'h6;
    localparam logic [3:0] ADDRESS_CAL       = 4'h7;
    localparam logic [3:0] ADDRESS_OUTAGE    = 4'h8;
    localparam logic [3:0] ADDRESS_CODES     = 4'h9;

    localparam logic [20:0] FCW_DEFAULT = 21'h140000;   // 20.0
    localparam logic [20:0] FCW_LOW     = 21'h138000;   // 19.5
    localparam logic [20:0] FCW_HIGH    = 21'h148000;   // 20.5

    // ------------------------------------------------------------------------
    //  Registers, FREF
    // ------------------------------------------------------------------------

    logic [20:0] fcw_register;
    logic        cal_enable_register;
    logic [7:0]  dwell_pvt_register, dwell_acq_register;
    logic [7:0]  alpha_register;
    logic [3:0]  integral_register;
    logic [11:0] lock_register, loss_register;
    logic        override_register;
    logic [4:0]  override_pvt_register, override_cells_register;
    logic [5:0]  override_acq_register;
    logic        fcw_refused, strap_pending;
    logic        fcw_toggle, config_toggle;

    logic        fcw_in_range;
    assign fcw_in_range = (write_data[20:0] >= FCW_LOW) && (write_data[20:0] <= FCW_HIGH)
                          && (write_data[31:21] == 11'b0);

    always_ff @(posedge fref or negedge fref_rst_n) begin
        if (!fref_rst_n) begin
            fcw_register            <= FCW_DEFAULT;
            cal_enable_register     <= 1'b1;
            dwell_pvt_register      <= 8'd64;
            dwell_acq_register      <= 8'd128;
            alpha_register          <= 8'd11;
            integral_register            <= 4'd8;
            lock_register           <= 12'd160;
            loss_register           <= 12'd819;
            override_register       <= 1'b0;
            override_pvt_register   <= 5'd16;
            override_acq_register   <= 6'd32;
            override_cells_register <= 5'd8;
            fcw_refused             <= 1'b0;
            strap_pending           <= 1'b1;
            fcw_toggle              <= 1'b0;
            config_toggle           <= 1'b0;
        end else begin

            // the strap FCW starts the loop, or the default where it is refused
            if (strap_pending) begin
                strap_pending <= 1'b0;
                fcw_toggle    <= ~fcw_toggle;
                if (fcw_strap >= FCW_LOW && fcw_strap <= FCW_HIGH)
                    fcw_register <= fcw_strap;
                else
                    fcw_refused <= 1'b1;

            end else if (write) begin
                case (address)
                    ADDRESS_CONTROL:
                        cal_enable_register <= write_data[0];
                    ADDRESS_FCW:
                        if (fcw_in_range) begin
                            fcw_register <= write_data[20:0];
                            fcw_refused  <= 1'b0;
                            fcw_toggle   <= ~fcw_toggle;
                        end else begin
                            fcw_refused  <= 1'b1;
                        end
                    ADDRESS_DWELL: begin
                        dwell_pvt_register <= write_data[7:0];
                        dwell_acq_register <= write_data[15:8];
                    end
                    ADDRESS_GAIN: begin
                        alpha_register <= write_data[7:0];
                        integral_register   <= write_data[11:8];
                    end
                    ADDRESS_LOCK: begin
                        lock_register <= write_data[11:0];
                        loss_register <= write_data[27:16];
                    end
                    ADDRESS_OVERRIDE: begin
                        override_pvt_register   <= write_data[4:0];
                        override_acq_register   <= write_data[13:8];
                        override_cells_register <= (write_data[20:16] > 5'd16) ? 5'd16 : write_data[20:16];
                        override_register       <= write_data[31];
                    end
                    default: ;
                endcase
                if (address != ADDRESS_FCW)
                    config_toggle <= ~config_toggle;
            end
        end
    end

    // ------------------------------------------------------------------------
    //  Status into FREF
    // ------------------------------------------------------------------------
    // Loop status is captured by plain registers, a timed path from the loop
    // clock, so that the read multiplexer has a whole FREF cycle. Watchdog
    // status comes through synchronisers, and the outage length is taken once
    // its toggle has been seen, when it stands still.

    logic [23:0] loop_status_f;
    logic [15:0] n_trk_f, ratio_f, outage_f;
    logic        missing_f, long_f, outage_seen, outage_last;
    logic [7:0]  outage_count;

    synchroniser u_missing (.clk(fref), .rst_n(fref_rst_n), .data(missing),       .synced(missing_f));
    synchroniser u_long    (.clk(fref), .rst_n(fref_rst_n), .data(long_outage),   .synced(long_f));
    synchroniser u_outage  (.clk(fref), .rst_n(fref_rst_n), .data(outage_toggle), .synced(outage_seen));

    always_ff @(posedge fref or negedge fref_rst_n) begin
        if (!fref_rst_n) begin
            loop_status_f <= '0;
            n_trk_f       <= '0;
            ratio_f       <= '0;
            outage_last   <= 1'b0;
            outage_f      <= '0;
            outage_count  <= '0;
            read_data     <= '0;
        end else begin
            loop_status_f <= loop_status;
            n_trk_f       <= cal_n_trk;
            ratio_f       <= cal_step_ratio;
            outage_last   <= outage_seen;
            if (outage_seen != outage_last) begin
                outage_f <= last_outage;
                if (outage_count != 8'hFF)
                    outage_count <= outage_count + 8'd1;
            end

            case (address)
                ADDRESS_CONTROL:  read_data <= {31'b0, cal_enable_register};
                ADDRESS_FCW:      read_data <= {11'b0, fcw_register};
                ADDRESS_DWELL:    read_data <= {16'b0, dwell_acq_register, dwell_pvt_register};
                ADDRESS_GAIN:     read_data <= {20'b0, integral_register, alpha_register};
                ADDRESS_LOCK:     read_data <= {4'b0, loss_register, 4'b0, lock_register};
                ADDRESS_OVERRIDE: read_data <= {override_register, 10'b0, override_cells_register,
                                                2'b0, override_acq_register, 3'b0, override_pvt_register};
                ADDRESS_STATUS:   read_data <= {21'b0, long_f, missing_f, fcw_refused, loop_status_f[7:0]};
                ADDRESS_CAL:      read_data <= {ratio_f, n_trk_f};
                ADDRESS_OUTAGE:   read_data <= {8'b0, outage_count, outage_f};
                ADDRESS_CODES:    read_data <= {11'b0, loop_status_f[23:19], 2'b0, loop_status_f[18:13],
                                                3'b0, loop_status_f[12:8]};
                default:          read_data <= '0;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    //  Shadows, loop clock
    // ------------------------------------------------------------------------
    // A synchronised toggle loads the shadows. The registers stand still for
    // at least the two synchroniser clocks, and the copy is a timed path.

    logic fcw_seen, fcw_last, config_seen, config_last;

    synchroniser u_fcw    (.clk(clk), .rst_n(rst_n), .data(fcw_toggle),    .synced(fcw_seen));
    synchroniser u_config (.clk(clk), .rst_n(rst_n), .data(config_toggle), .synced(config_seen));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fcw_last       <= 1'b0;
            config_last    <= 1'b0;
            fcw_load       <= 1'b0;
            fcw            <= FCW_DEFAULT;
            cal_enable     <= 1'b1;
            dwell_pvt      <= 8'd64;
            dwell_acq      <= 8'd128;
            alpha          <= 8'd11;
            integral_shift <= 4'd8;
            lock_limit     <= 12'd160;
            loss_limit     <= 12'd819;
            override       <= 1'b0;
            override_pvt   <= 5'd16;
            override_acq   <= 6'd32;
            override_cells <= 5'd8;
        end else begin
            fcw_last    <= fcw_seen;
            config_last <= config_seen;
            fcw_load    <= fcw_seen != fcw_last;
            if (fcw_seen != fcw_last)
                fcw <= fcw_register;
            if (config_seen != config_last) begin
                cal_enable     <= cal_enable_register;
                dwell_pvt      <= dwell_pvt_register;
                dwell_acq      <= dwell_acq_register;
                alpha          <= alpha_register;
                integral_shift <= integral_register;
                lock_limit     <= lock_register;
                loss_limit     <= loss_register;
                override       <= override_register;
                override_pvt   <= override_pvt_register;
                override_acq   <= override_acq_register;
                override_cells <= override_cells_register;
            end
        end
    end

endmodule
