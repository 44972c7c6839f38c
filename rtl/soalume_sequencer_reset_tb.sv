// Reset test for soalume_sequencer: every register starts unknown
`timescale 1ns/1ps
module soalume_sequencer_reset_tb;

    logic       clk = 0;
    logic       pd = 0;
    logic       bias_ok = 1;
    logic [7:0] cmp;
    logic [7:0] out;
    logic       bgood, osc_en;
    int         unknown = 0;
    int         seed = 7;

    soalume_sequencer dut (.*);

    always #5 clk = !clk;

    // one count for every output bit that is x or z
    task automatic count_unknown(string where);
        logic [9:0] outputs;
        outputs = {out, bgood, osc_en};
        foreach (outputs[k])
            if ($isunknown(outputs[k])) begin
                unknown++;
                $display("unknown output bit %0d %s", k, where);
            end
    endtask

    initial begin
        cmp = $urandom(seed);

        // registers are x until the clear; pd pulses while the clock runs
        #12 pd = 1;
        #20 count_unknown("during pd");
        pd = 0;
        #1 count_unknown("after reset");

        repeat (40) begin
            @(negedge clk) cmp = $urandom;
        end
        #1 count_unknown("after ready");
        if (bgood !== 1'b1) begin
            unknown++;
            $display("bgood not high after 40 clocks");
        end

        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
