// ============================================================================
//  lock_detect.sv         Phase lock and loss-of-lock detector
// ============================================================================

module lock_detect #(
    parameter int LOCK_COUNT = 64,
    parameter int LOSS_COUNT = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               tracking,        // the word belongs to the tracking gear
    input  logic               valid,
    input  logic signed [21:0] phe,             // 6.16 periods
    input  logic [11:0]        lock_limit,      // 2^-12 periods
    input  logic [11:0]        loss_limit,      // 2^-12 periods
    output logic               locked,
    output logic               lost             // pulse, lock lost
);

    // Thresholds are in oscillator periods. The defaults, 160 and 819, are
    // 19.1 to 20.0 ps and 97.6 to 102.6 ps over 1.95 to 2.05 GHz.

    logic       below, above;
    logic [6:0] good;
    logic [2:0] bad;

    assign below = (phe < $signed({6'b0, lock_limit, 4'b0})) && (phe > -$signed({6'b0, lock_limit, 4'b0}));
    assign above = (phe > $signed({6'b0, loss_limit, 4'b0})) || (phe < -$signed({6'b0, loss_limit, 4'b0}));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked <= 1'b0;
            lost   <= 1'b0;
            good   <= '0;
            bad    <= '0;
        end else begin
            lost <= 1'b0;
            if (!tracking) begin
                locked <= 1'b0;
                good   <= '0;
                bad    <= '0;
            end else if (valid) begin
                if (!locked) begin
                    good <= below ? good + 7'd1 : 7'd0;
                    if (below && good == 7'(LOCK_COUNT - 1)) begin
                        locked <= 1'b1;
                        bad    <= '0;
                    end
                end else begin
                    bad <= above ? bad + 3'd1 : 3'd0;
                    if (above && bad == 3'(LOSS_COUNT - 1)) begin
                        locked <= 1'b0;
                        lost   <= 1'b1;
                        good   <= '0;
                    end
                end
            end
        end
    end

endmodule
