// ============================================================================
//  sequencer.sv           Gear sequence, dwell counts and handoffs
// ============================================================================

module sequencer #(
    parameter int DWELL_PVT = 64,       // reference cycles in the PVT gear
    parameter int DWELL_ACQ = 128       // reference cycles in the acquisition gear
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       update,          // a new capture is processed this cycle
    input  logic       preset_en,
    output logic [1:0] gear,            // registered, 0 reset, 1 PVT, 2 acquisition, 3 tracking
    output logic [1:0] gear_now,        // gear of this cycle's computation
    output logic       start,           // first processed cycle after reset
    output logic       to_acq,          // PVT to acquisition handoff in this cycle
    output logic       to_trk,          // acquisition to tracking handoff in this cycle
    output logic       restart,         // zero-phase restart in this cycle
    output logic       en
);

    localparam logic [1:0] GEAR_RESET = 2'd0;
    localparam logic [1:0] GEAR_PVT   = 2'd1;
    localparam logic [1:0] GEAR_ACQ   = 2'd2;
    localparam logic [1:0] GEAR_TRK   = 2'd3;

    // cycles already spent in the current gear
    logic [7:0] dwell;

    assign start   = update && (gear == GEAR_RESET);
    assign to_acq  = update && (gear == GEAR_PVT) && (dwell == 8'(DWELL_PVT));
    assign to_trk  = update && (gear == GEAR_ACQ) && (dwell == 8'(DWELL_ACQ));
    assign restart = start | to_acq | to_trk;

    always_comb begin
        gear_now = gear;
        if (start)
            gear_now = preset_en ? GEAR_TRK : GEAR_PVT;
        else if (to_acq)
            gear_now = GEAR_ACQ;
        else if (to_trk)
            gear_now = GEAR_TRK;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear  <= GEAR_RESET;
            dwell <= '0;
            en    <= 1'b0;
        end else if (update) begin
            gear <= gear_now;
            if (restart)
                dwell <= 8'd1;
            else if (gear != GEAR_TRK)
                dwell <= dwell + 8'd1;
            if (gear_now == GEAR_TRK)
                en <= 1'b1;
        end
    end

endmodule
