// ============================================================================
//  sequencer.sv           Gear sequence, dwell counts and handoffs
// ============================================================================

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fcw_load,         // pulse, an FCW was loaded
    input  logic       override,         // manual codes
    input  logic       cal_enable,
    input  logic [7:0] dwell_pvt,        // reference cycles in the PVT gear
    input  logic [7:0] dwell_acq,        // reference cycles in the acquisition gear
    input  logic       preset_en,        // the first load starts in tracking
    input  logic       ready,            // the gains of the target gear are formed, a cycle late
    input  logic       restart_taken,    // a word restarts with the pending handoff
    input  logic       pvt_close,        // the last PVT step moved the code by at most one
    input  logic       cal_done,
    input  logic       locked,
    input  logic       lost,
    output logic [2:0] mode_now,         // mode of the words reaching stage 2
    output logic [2:0] mode_next,        // mode after the pending handoff
    output logic       handoff_pending,
    output logic       handoff_waiting,  // a handoff is requested, its gains may not be ready
    output logic [2:0] mode_target,      // gear the gains are formed for
    output logic [1:0] gear,             // 0 idle or manual, 1 PVT, 2 acquisition and calibration, 3 tracking
    output logic       en                // output gate, open from the first lock
);

    // word modes
    localparam logic [2:0] MODE_IDLE   = 3'd0;
    localparam logic [2:0] MODE_PVT    = 3'd1;
    localparam logic [2:0] MODE_ACQ    = 3'd2;
    localparam logic [2:0] MODE_CAL    = 3'd3;
    localparam logic [2:0] MODE_TRK    = 3'd4;
    localparam logic [2:0] MODE_MANUAL = 3'd5;

    logic       pending, requested, calibrated;
    logic [7:0] dwell;

    // the ready flag of a new request's first cycle belongs to the gear before
    assign handoff_pending = pending && ready && !requested;
    assign handoff_waiting = pending;
    assign mode_target     = pending ? mode_next : mode_now;

    // The gear output is registered beside mode_now, because the bank
    // drivers take it 2 ns after the clock.
    logic [2:0] mode_now_d;
    always_comb begin
        mode_now_d = mode_now;
        if (restart_taken)
            mode_now_d = mode_next;
        if (override && (mode_now != MODE_MANUAL || restart_taken))
            mode_now_d = MODE_MANUAL;
    end

    function automatic logic [1:0] gear_of(input logic [2:0] mode);
        case (mode)
            MODE_PVT:           return 2'd1;
            MODE_ACQ, MODE_CAL: return 2'd2;
            MODE_TRK:           return 2'd3;
            default:            return 2'd0;
        endcase
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode_now   <= MODE_IDLE;
            gear       <= 2'd0;
            mode_next  <= MODE_IDLE;
            pending    <= 1'b0;
            calibrated <= 1'b0;
            dwell      <= '0;
            en         <= 1'b0;
            requested  <= 1'b0;
        end else begin
            requested <= 1'b0;
            mode_now  <= mode_now_d;
            gear      <= gear_of(mode_now_d);

            // handoff taken by a word
            if (restart_taken) begin
                pending  <= 1'b0;
                dwell    <= 8'd1;
                if (mode_now == MODE_IDLE && mode_next == MODE_TRK)
                    en <= 1'b1;
            end else if (!pending && dwell != 8'hFF) begin
                dwell <= dwell + 8'd1;
            end

            if (locked)
                en <= 1'b1;

            // next gear
            if (override) begin
                if (mode_now != MODE_MANUAL || restart_taken)
                    pending <= 1'b0;
            end else if (mode_now == MODE_MANUAL && !pending) begin
                mode_next <= MODE_PVT;
                pending   <= 1'b1;
                requested <= 1'b1;
            end else if (fcw_load) begin
                mode_next  <= (mode_now == MODE_IDLE && preset_en) ? MODE_TRK : MODE_PVT;
                pending    <= 1'b1;
                requested  <= 1'b1;
                calibrated <= 1'b0;
            end else if (!pending && !restart_taken) begin
                case (mode_now)
                    MODE_PVT:
                        if (dwell >= dwell_pvt - 8'd1 && (pvt_close || dwell == 8'hFF)) begin
                            mode_next <= MODE_ACQ;
                            pending   <= 1'b1;
                            requested <= 1'b1;
                        end
                    MODE_ACQ:
                        if (dwell == dwell_acq - 8'd1) begin
                            mode_next <= (cal_enable && !calibrated) ? MODE_CAL : MODE_TRK;
                            pending   <= 1'b1;
                            requested <= 1'b1;
                        end
                    MODE_CAL:
                        if (cal_done) begin
                            mode_next  <= MODE_TRK;
                            pending    <= 1'b1;
                            requested  <= 1'b1;
                            calibrated <= 1'b1;
                        end
                    MODE_TRK:
                        if (lost) begin
                            mode_next <= MODE_ACQ;
                            pending   <= 1'b1;
                            requested <= 1'b1;
                        end
                    default: ;
                endcase
            end
        end
    end

endmodule
