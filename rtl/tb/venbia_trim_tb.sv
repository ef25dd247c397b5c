// Self-checking testbench of the trim search against an ideal ladder and comparator.
`timescale 1ns / 1ps

module venbia_trim_tb;

    localparam real PERIOD_NS = 4000.0;
    localparam real VREFL = 0.20;
    localparam real VREFH = 1.35;
    localparam real STEP = (VREFH - VREFL) / 512.0;   // one K step at TAP
    localparam real LSB = 2.0 * STEP;                  // one code step at TAP

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic [7:0] code;
    logic       half, cmp_clk, busy, done, out_of_range;

    real target = 0.7;
    integer failures = 0;
    integer strobes = 0;
    integer searches = 0;

    venbia_trim dut (.*);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // IDEAL LADDER AND COMPARATOR
    function automatic real tap(input logic [7:0] c, input logic h);
        return VREFL + STEP * (2.0 * c + h);
    endfunction

    always @(posedge cmp_clk) begin
        strobes = strobes + 1;
        #5 cmp = tap(code, half) > target;
    end

    // STROBE WIDTH
    realtime strobe_rise;
    logic strobe_seen = 1'b0;
    always @(posedge cmp_clk) begin
        strobe_rise = $realtime;
        strobe_seen = 1'b1;
    end
    always @(negedge cmp_clk)
        if (strobe_seen && $realtime - strobe_rise < 0.49 * PERIOD_NS || $realtime - strobe_rise > 0.51 * PERIOD_NS) begin
            failures = failures + 1;
            $display("strobe of %0.1f ns at %0t", $realtime - strobe_rise, $realtime);
        end else
            strobe_seen = 1'b0;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL %s: target %0.6f code %0d half %0d out_of_range %0d", what, target, code, half, out_of_range);
    endtask

    task automatic begin_search;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // One search from its start, checked against the expected result.
    task automatic search(input real value);
        integer periods;
        integer strobes_before;
        real error;
        logic low, high;
        target = value;
        begin_search();

        // Two edges of start synchroniser, then period 0 of the search.
        repeat (2) @(posedge clk);
        #1;
        if (!busy || done) fail("search did not begin");
        strobes_before = strobes;
        periods = 0;
        while (!done && periods < 40) begin
            @(posedge clk);
            #1 periods = periods + 1;
        end
        #1;
        searches = searches + 1;
        if (!done) fail("no done");
        if (busy) fail("busy after done");
        if (half) fail("half held high");
        if (periods != 20) fail($sformatf("done after %0d periods", periods));
        if (strobes - strobes_before != 10) fail($sformatf("%0d strobes", strobes - strobes_before));
        low = value < tap(8'd0, 1'b0);
        high = value > tap(8'd255, 1'b1);
        error = tap(code, 1'b0) - value;
        if (low) begin
            if (code != 0 || !out_of_range) fail("below range");
        end else if (high) begin
            if (code != 255 || !out_of_range) fail("above range");
        end else begin
            if (out_of_range) fail("flagged in range");
            if (error > 0.5 * LSB + 1e-9 || error < -0.5 * LSB - 1e-9) fail("error over half an LSB");
        end
    endtask

    initial begin
        real value;
        integer i;
        #10 rst_n = 1'b0;
        #(3.3 * PERIOD_NS) rst_n = 1'b1;

        // FINE GRID
        // A step of 0.137 K steps never lands on a tap, so no target ties.
        value = VREFL - 12.0 * STEP;
        while (value < VREFH + 12.0 * STEP) begin
            search(value);
            value = value + 0.137 * STEP;
        end

        // RESTART IN THE MIDDLE OF A SEARCH
        target = 1.2;
        begin_search();
        repeat (9) @(posedge clk);
        search(0.4567);
        target = 0.3;
        begin_search();
        repeat (17) @(posedge clk);
        search(1.3011);

        // RESET IN THE MIDDLE OF A SEARCH
        target = 0.9;
        begin_search();
        repeat (11) @(posedge clk);
        #100 rst_n = 1'b0;
        #1;
        if (busy || done || code != 0 || half || cmp_clk || out_of_range) fail("reset mid-search");
        #(2.0 * PERIOD_NS) rst_n = 1'b1;
        search(0.6123);

        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
