// Reset test: every output is known once reset is asserted, whatever the inputs.
`timescale 1ns / 1ps

module venbia_trim_reset_tb;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       cmp = 1'bx;
    logic       range = 1'bx;
    logic [7:0] code;
    logic       half, cmp_clk, busy, done, out_of_range, range_out, cmp_en;
    integer     unknown = 0;

    venbia_trim dut (.*);

    task automatic count_unknown(input string when);
        logic [14:0] outputs;
        outputs = {code, half, cmp_clk, busy, done, out_of_range, range_out, cmp_en};
        for (int i = 0; i < 15; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown = unknown + 1;
                $display("unknown output bit %0d %s", i, when);
            end
    endtask

    initial begin
        #100 rst_n = 1'b0;
        #10 count_unknown("in reset with clock, start and cmp unknown");
        clk = 1'b0;
        start = 1'b0;
        cmp = 1'b0;
        range = 1'b0;
        repeat (3) #2000 clk = ~clk;
        count_unknown("in reset with the clock running");
        rst_n = 1'b1;
        repeat (8) #2000 clk = ~clk;
        count_unknown("after reset");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
