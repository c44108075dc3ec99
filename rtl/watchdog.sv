// ============================================================================
//  watchdog.sv            Missing-reference watchdog on CKV/32
// ============================================================================

module watchdog #(
    parameter int QUIET_LIMIT = 3,      // samples without a flip that flag an outage
    parameter int LONG_LIMIT  = 64      // samples, about 1 us
) (
    // loop clock
    input  logic        clk,
    input  logic        rst_n,
    output logic        gap,            // pulse, an outage was flagged since the last clock
    // CKV/32
    input  logic        ckv32,
    input  logic        ckv32_rst_n,
    output logic        missing,        // the reference is missing now
    output logic        outage_toggle,  // flips at the end of each outage
    output logic [15:0] last_outage,    // samples of the last outage, stable between flips
    output logic        long_outage     // an outage over LONG_LIMIT samples was seen
);

    // ------------------------------------------------------------------------
    //  Reference toggle, loop clock
    // ------------------------------------------------------------------------
    // The toggle flips on every second reference edge, so each level lasts
    // 20 ns and no 13.9 to 16 ns sample of CKV/32 can hold two flips.

    logic [1:0] edges;
    logic       event_seen, event_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            edges <= '0;
        else
            edges <= edges + 2'd1;
    end

    // outage flags back in the loop clock, the first clock after the flag
    logic event_toggle;
    synchroniser u_event (.clk(clk), .rst_n(rst_n), .data(event_toggle), .synced(event_seen));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            event_last <= 1'b0;
        else
            event_last <= event_seen;
    end
    assign gap = event_seen ^ event_last;

    // ------------------------------------------------------------------------
    //  Outage detection, CKV/32
    // ------------------------------------------------------------------------
    // A level is seen in at most two samples, or three with a metastable
    // sample at either end, so three samples after the last flip the
    // reference is flagged missing. The watchdog arms at the first flip
    // after reset.

    logic       toggle_seen, toggle_last, armed;
    logic [1:0] quiet;
    logic [15:0] length;

    synchroniser u_toggle (.clk(ckv32), .rst_n(ckv32_rst_n), .data(edges[1]), .synced(toggle_seen));

    always_ff @(posedge ckv32 or negedge ckv32_rst_n) begin
        if (!ckv32_rst_n) begin
            toggle_last   <= 1'b0;
            armed         <= 1'b0;
            quiet         <= '0;
            missing       <= 1'b0;
            length        <= '0;
            event_toggle  <= 1'b0;
            outage_toggle <= 1'b0;
            last_outage   <= '0;
            long_outage   <= 1'b0;
        end else begin
            toggle_last <= toggle_seen;
            if (toggle_seen != toggle_last) begin
                armed <= 1'b1;
                quiet <= '0;
                if (missing) begin
                    missing       <= 1'b0;
                    outage_toggle <= ~outage_toggle;
                    last_outage   <= length;
                    long_outage   <= long_outage | (length >= 16'(LONG_LIMIT));
                end
            end else begin
                if (quiet != 2'd3)
                    quiet <= quiet + 2'd1;
                if (armed && !missing && quiet == 2'(QUIET_LIMIT - 1)) begin
                    missing      <= 1'b1;
                    event_toggle <= ~event_toggle;
                    length       <= 16'(QUIET_LIMIT);
                end else if (missing && length != 16'hFFFF) begin
                    length <= length + 16'd1;
                end
            end
        end
    end

endmodule
