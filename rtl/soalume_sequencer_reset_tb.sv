// Reset test for soalume_sequencer: every register starts unknown
`timescale 1ns/1ps
module soalume_sequencer_reset_tb;

    logic       clk = 0;
    logic       pd = 0;
    logic       bias_ok = 1;
    logic [7:0] cmp;
    logic [7:0] out;
    logic       bgood, osc_en;
    logic       armed = 0;
    logic [9:0] seen_unknown = '0;
    string      phase = "before the clear";
    int         unknown = 0;
    int         seed = 7;

    soalume_sequencer dut (.*);

    // The timer runs only while osc_en is high and is parked low otherwise, as the ring is.
    // Registers that rely on clock edges during the clear therefore stay unknown here.
    always #5 clk = (osc_en === 1'b1) ? !clk : 1'b0;

    // every output bit, every 0.25 ns once the first clear is applied
    always #0.25
        if (armed) begin
            logic [9:0] outputs;
            outputs = {out, bgood, osc_en};
            foreach (outputs[k])
                if ($isunknown(outputs[k]) && !seen_unknown[k]) begin
                    seen_unknown[k] = 1'b1;
                    $display("unknown output bit %0d %s at %0t", k, phase, $time);
                end
        end

    always #7 if (armed) cmp = $urandom;

    task automatic expect_ready(string where);
        if (bgood !== 1'b1) begin
            unknown++;
            $display("bgood not high %s", where);
        end
    endtask

    initial begin
        cmp = $urandom(seed);

        // registers are unknown until the first clear; the clock is parked meanwhile
        #12 pd = 1;
        #0.01 armed = 1;
        phase = "during pd";
        #30;

        phase = "first count";
        pd = 0;
        #400 expect_ready("after the first count");

        phase = "bias_ok low after ready";
        bias_ok = 0;
        #30;

        phase = "second count";
        bias_ok = 1;
        #400 expect_ready("after the second count");

        foreach (seen_unknown[k]) unknown += seen_unknown[k];
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
