// ============================================================================
//  dsm2.sv                MASH 1-1 modulator for the tracking cells
// ============================================================================

module dsm2 #(
    parameter int CELLS = 16
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,         // tracking gear, else the state rests
    input  logic               hold,        // the cells keep their value
    input  logic [4:0]         start,       // cells from reset
    input  logic signed [26:0] value,       // cells, 16 fraction bits
    output logic [4:0]         count,       // tracking cells switched in, 0 to 16
    output logic [CELLS-1:0]   cells        // thermometer
);

    // ------------------------------------------------------------------------
    //  Accumulators
    // ------------------------------------------------------------------------
    // The MASH 1-1 output c1 + c2 - c2' equals the integer of the input plus
    // floor(f + s1 + s2) - c2', with the input's fraction f and the
    // accumulators' previous sums s1 and s2, so the three fractions are
    // summed at once and the output is one of three candidates. The
    // accumulators take the top 12 fraction bits. The first one rests at
    // one half, so an integer input passes unchanged while the modulator is
    // idle.

    logic [11:0]        fraction, sum1, sum2;
    logic               carry2;
    logic [12:0]        first;
    logic [13:0]        both;
    logic signed [10:0] whole;

    assign fraction = value[15:4];
    assign whole    = value[26:16];
    assign first    = {1'b0, sum1} + {1'b0, fraction};
    assign both     = {2'b0, sum1} + {2'b0, fraction} + {2'b0, sum2};

    // ------------------------------------------------------------------------
    //  Output candidates
    // ------------------------------------------------------------------------

    function automatic logic [4:0] clamped(input logic signed [11:0] level);
        if (level < 0)
            return '0;
        else if (level > 12'(CELLS))
            return 5'(CELLS);
        else
            return level[4:0];
    endfunction

    logic [4:0] candidate [3];
    always_comb begin
        for (int j = 0; j < 3; j++)
            candidate[j] = clamped(12'(whole) - 12'(carry2) + 12'(j));
    end

    logic [4:0] count_next;
    assign count_next = candidate[both[13:12]];

    // Cell k is on when whole - carry2 + j > k. The comparisons of the
    // integer with each index are made beside the fraction sum, which then
    // only picks among them, to keep the thermometer decode off the path.
    logic [CELLS+2:0] greater;          // greater[i + 2] = whole > i
    logic [CELLS-1:0] cells_next;
    always_comb begin
        for (int i = -2; i <= CELLS; i++)
            greater[i+2] = whole > 11'(i);
        for (int k = 0; k < CELLS; k++)
            cells_next[k] = greater[k + 2 + int'(carry2) - int'(both[13:12])];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum1   <= 12'h800;
            sum2   <= '0;
            carry2 <= 1'b0;
        end else if (run) begin
            sum1   <= first[11:0];
            sum2   <= both[11:0];
            carry2 <= both[13:12] != {1'b0, first[12]};
        end else begin
            sum1   <= 12'h800;
            sum2   <= '0;
            carry2 <= 1'b0;
        end
    end

    // The cells drive the bank straight from their registers, so their start
    // value, which may be a preset, is loaded by a synchronous reset.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            count <= start;
            for (int k = 0; k < CELLS; k++)
                cells[k] <= (5'(k) < start);
        end else if (!hold) begin
            count <= count_next;
            cells <= cells_next;
        end
    end

endmodule
