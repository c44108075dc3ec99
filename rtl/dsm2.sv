// ============================================================================
//  dsm2.sv                MASH 1-1 modulator for the tracking cells
// ============================================================================

module dsm2 #(
    parameter int FRACTION = 16,
    parameter int CELLS    = 16
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  run,         // tracking gear
    input  logic                  step,        // advance in this cycle, else hold
    input  logic [FRACTION+4:0]   value,       // cells, 5 integer bits
    output logic [4:0]            count,       // tracking cells switched in, 0 to 16
    output logic [CELLS-1:0]      cells        // thermometer
);

    logic [FRACTION-1:0] fraction;
    logic [4:0]          whole;
    assign fraction = value[FRACTION-1:0];
    assign whole    = value[FRACTION+4:FRACTION];

    // two accumulators in cascade
    // The first one starts at one half, so that its error is centred.
    logic [FRACTION-1:0] sum1_q, sum2_q;
    logic                carry2_q;
    logic [FRACTION:0]   sum1, sum2;

    assign sum1 = {1'b0, sum1_q} + {1'b0, fraction};
    assign sum2 = {1'b0, sum2_q} + {1'b0, sum1[FRACTION-1:0]};

    // y = c1 + c2 - c2 delayed, within -1 and +2
    logic signed [7:0] total;
    assign total = $signed({3'b0, whole}) + $signed({7'b0, sum1[FRACTION]})
                 + $signed({7'b0, sum2[FRACTION]}) - $signed({7'b0, carry2_q});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum1_q   <= FRACTION'(1) << (FRACTION - 1);
            sum2_q   <= '0;
            carry2_q <= 1'b0;
            count    <= 5'(CELLS / 2);
        end else if (!run) begin
            sum1_q   <= FRACTION'(1) << (FRACTION - 1);
            sum2_q   <= '0;
            carry2_q <= 1'b0;
            count    <= (whole > 5'(CELLS)) ? 5'(CELLS) : whole;
        end else if (step) begin
            sum1_q   <= sum1[FRACTION-1:0];
            sum2_q   <= sum2[FRACTION-1:0];
            carry2_q <= sum2[FRACTION];
            if (total < 0)
                count <= '0;
            else if (total > 8'(CELLS))
                count <= 5'(CELLS);
            else
                count <= total[4:0];
        end
    end

    always_comb begin
        for (int k = 0; k < CELLS; k++)
            cells[k] = (5'(k) < count);
    end

endmodule
