// ============================================================================
//  dsm2.sv                MASH 1-1 modulator for the tracking cells
// ============================================================================

module dsm2 #(
    parameter int CELLS = 16
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,         // tracking gear, else the state rests
    input  logic signed [26:0] value,       // cells, 16 fraction bits
    output logic [4:0]         count,       // tracking cells switched in, 0 to 16
    output logic [CELLS-1:0]   cells        // thermometer
);

    // ------------------------------------------------------------------------
    //  Output
    // ------------------------------------------------------------------------
    // The MASH 1-1 output c1 + c2 - c2' equals floor(x + s1 + s2) - c2' with
    // the accumulators' previous sums s1 and s2, so the input reaches the
    // output through one adder. The first accumulator rests at one half, so
    // an integer input passes unchanged while the modulator is idle.

    logic [15:0]        sum1, sum2;
    logic               carry2;
    logic signed [27:0] total;
    logic signed [11:0] level;

    assign total = 28'(value) + $signed({12'b0, sum1}) + $signed({12'b0, sum2}) - $signed({27'b0, carry2});
    assign level = total[27:16];

    // ------------------------------------------------------------------------
    //  Accumulators
    // ------------------------------------------------------------------------

    // the second accumulator's sum and carry from the three fractions at once
    logic [16:0] first;
    logic [17:0] both;
    assign first = {1'b0, sum1} + {1'b0, value[15:0]};
    assign both  = {2'b0, sum1} + {2'b0, value[15:0]} + {2'b0, sum2};

    logic [4:0] count_next;
    always_comb begin
        if (level < 0)
            count_next = '0;
        else if (level > 12'(CELLS))
            count_next = 5'(CELLS);
        else
            count_next = level[4:0];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum1   <= 16'h8000;
            sum2   <= '0;
            carry2 <= 1'b0;
            count  <= 5'(CELLS / 2);
            cells  <= {{(CELLS / 2){1'b0}}, {(CELLS / 2){1'b1}}};
        end else begin
            if (run) begin
                sum1   <= first[15:0];
                sum2   <= both[15:0];
                carry2 <= both[17:16] != {1'b0, first[16]};
            end else begin
                sum1   <= 16'h8000;
                sum2   <= '0;
                carry2 <= 1'b0;
            end
            count <= count_next;
            for (int k = 0; k < CELLS; k++)
                cells[k] <= (5'(k) < count_next);
        end
    end

endmodule
