// Nine-bit successive-approximation trim search with a rounded hold.
`timescale 1ns / 1ps

module venbia_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,           // high when the fed-back node is above TARGET
    input  logic       range,         // wanted range, high for the fine range
    output logic [7:0] code,
    output logic       half,
    output logic       cmp_clk,
    output logic       busy,
    output logic       done,
    output logic       out_of_range,
    output logic       range_out,     // RANGE pin, the range of the search and of the held code
    output logic       cmp_en         // CMP_EN pin
);

    // START SYNCHRONISER
    logic [2:0] start_sync;
    logic       start_edge;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) start_sync <= 3'b000;
        else        start_sync <= {start_sync[1:0], start};

    assign start_edge = start_sync[1] & ~start_sync[2];

    // RANGE
    // range comes from a core register in the same clock domain. A change
    // during a search restarts it in the new range, and a change after it
    // clears done, because the held code belongs to the other range.
    logic range_change, restart;

    assign range_change = range != range_out;
    assign restart = start_edge | (busy & range_change);

    // SEARCH
    // Periods 0 and 1 compare the empty word K = 0, so a target below the
    // range is seen. Periods 2 to 19 try bits 8 down to 0, two periods each,
    // and the edge that ends period 19 loads the rounded code.
    logic [8:0] word;
    logic [4:0] period;
    logic       below_range;
    logic [8:0] kept;
    logic [3:0] bit_index;
    logic [8:0] rounded;

    assign bit_index = 4'd8 - 4'((period - 5'd3) >> 1);

    always_comb begin
        kept = word;
        if (cmp && period >= 5'd3)
            kept[bit_index] = 1'b0;
    end

    assign rounded = (kept == 9'd511) ? 9'd255 : 9'((kept + 9'd1) >> 1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            word         <= '0;
            period       <= '0;
            below_range  <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            out_of_range <= 1'b0;
            code         <= '0;
            half         <= 1'b0;
            range_out    <= 1'b0;
        end else if (restart) begin
            word         <= '0;
            period       <= '0;
            below_range  <= 1'b0;
            busy         <= 1'b1;
            done         <= 1'b0;
            out_of_range <= 1'b0;
            code         <= '0;
            half         <= 1'b0;
            range_out    <= range;
        end else if (done && range_change) begin
            done <= 1'b0;
        end else if (busy) begin
            period <= period + 5'd1;
            if (period == 5'd1) begin
                below_range <= cmp;
                word        <= 9'h100;
                code        <= 8'h80;
                half        <= 1'b0;
            end else if (period == 5'd19) begin
                word         <= kept;
                busy         <= 1'b0;
                done         <= 1'b1;
                out_of_range <= below_range | (kept == 9'd511);
                code         <= rounded[7:0];
                half         <= 1'b0;
            end else if (period[0]) begin
                word                 <= kept | (9'h080 >> (4'd8 - bit_index));
                {code, half}         <= kept | (9'h080 >> (4'd8 - bit_index));
            end
        end

    // COMPARATOR STROBE
    // A falling-edge flop opens the strobe in the second half of each odd
    // period and a rising-edge copy closes it, so no edge of the two can
    // meet and the strobe has no glitch.
    logic strobe_open, strobe_close;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) strobe_open <= 1'b0;
        else        strobe_open <= busy & period[0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) strobe_close <= 1'b0;
        else        strobe_close <= strobe_open;

    assign cmp_clk = strobe_open & ~strobe_close;

    // COMPARATOR ENABLE
    // busy rises 1.5 periods before the first strobe, which leaves the
    // preamplifier its wake-up time.
    assign cmp_en = busy;

endmodule
