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
    logic       range = 1'b0;
    logic [7:0] code;
    logic       half, cmp_clk, busy, done, out_of_range, range_out, cmp_en;

    real target = 0.7;
    integer failures = 0;
    integer strobes = 0;
    integer searches = 0;

    venbia_trim dut (.*);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // IDEAL LADDER AND COMPARATOR
    // The comparator reads TAP in the standard range and OUT in the fine
    // range, and both sit at the ladder level, so one transfer serves both.
    function automatic real tap(input logic [7:0] c, input logic h);
        return VREFL + STEP * (2.0 * c + h);
    endfunction

    always @(posedge cmp_clk) begin
        strobes = strobes + 1;
        #5 cmp = tap(code, half) > target;
    end

    // COMPARATOR ENABLE
    // cmp_en follows busy, and every strobe finds the preamplifier awake for
    // at least 6 us.
    realtime enable_rise = 0.0;
    always @(posedge cmp_en) enable_rise = $realtime;
    always @(posedge cmp_clk)
        if (!cmp_en || $realtime - enable_rise < 1.5 * PERIOD_NS - 1.0) begin
            failures = failures + 1;
            $display("strobe %0.1f ns after cmp_en rose at %0t", $realtime - enable_rise, $realtime);
        end
    always @(busy or cmp_en)
        #1 if (cmp_en !== busy) begin
            failures = failures + 1;
            $display("cmp_en %b with busy %b at %0t", cmp_en, busy, $realtime);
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
        target = value;
        begin_search();

        // Two edges of start synchroniser, then period 0 of the search.
        repeat (2) @(posedge clk);
        #1;
        if (!busy || done) fail("search did not begin");
        finish_search(value);
    endtask

    // A search restarted by a range change, from its period 0.
    task automatic changed_search(input real value);
        target = value;
        finish_search(value);
    endtask

    // The rest of a search from its period 0, and the checks of its result.
    task automatic finish_search(input real value);
        integer periods;
        integer strobes_before;
        real error;
        logic low, high;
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
        if (cmp_en) fail("cmp_en high after done");
        if (range_out !== range) fail("held range differs from the wanted range");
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

    // Searches for targets from first up to last in steps of step.
    task automatic grid(input real first, input real last, input real step);
        real value;
        value = first;
        while (value < last) begin
            search(value);
            value = value + step;
        end
    endtask

    logic [7:0] held_code;

    initial begin
        real value;
        integer i;
        #10 rst_n = 1'b0;
        #(3.3 * PERIOD_NS) rst_n = 1'b1;

        // FINE GRID
        // A step of 0.137 K steps never lands on a tap, so no target ties.
        grid(VREFL - 12.0 * STEP, VREFH + 12.0 * STEP, 0.137 * STEP);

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

        // FINE RANGE
        // The logic only latches the range, so a coarser grid suffices.
        range = 1'b1;
        grid(VREFL - 4.0 * STEP, VREFH + 4.0 * STEP, 1.37 * STEP);

        // RANGE CHANGE DURING A SEARCH
        // The search restarts in the new range on the next edge and takes its
        // full twenty periods from there.
        target = 0.8123;
        range = 1'b0;
        begin_search();
        repeat (12) @(posedge clk);
        #1 if (!busy || range_out !== 1'b0) fail("standard search not running");
        @(negedge clk) range = 1'b1;
        @(posedge clk) #1;
        if (!busy || done || range_out !== 1'b1 || code != 0) fail("no restart in the fine range");
        changed_search(0.8123);
        range = 1'b1;
        begin_search();
        repeat (5) @(posedge clk);
        @(negedge clk) range = 1'b0;
        @(posedge clk) #1;
        if (!busy || range_out !== 1'b0) fail("no restart in the standard range");
        changed_search(0.3456);

        // RANGE CHANGE AFTER A SEARCH
        // done falls, and the code and its range stay as found.
        range = 1'b0;
        search(1.1111);
        held_code = code;
        @(negedge clk) range = 1'b1;
        repeat (2) @(posedge clk);
        #1 if (done || busy || cmp_en || range_out !== 1'b0 || code != held_code) fail("range change after the search");
        @(negedge clk) range = 1'b0;
        repeat (2) @(posedge clk);
        #1 if (done || busy) fail("done back after the range returned");
        range = 1'b1;
        search(0.5555);
        if (range_out !== 1'b1) fail("fine search after a change");

        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
