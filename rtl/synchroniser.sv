// ============================================================================
//  synchroniser.sv        Two-flop synchroniser
// ============================================================================

module synchroniser #(
    parameter logic RESET_VALUE = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic data,
    output logic synced
);

    logic first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first  <= RESET_VALUE;
            synced <= RESET_VALUE;
        end else begin
            first  <= data;
            synced <= first;
        end
    end

endmodule
