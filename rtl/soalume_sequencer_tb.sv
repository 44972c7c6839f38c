// Self-checking testbench for soalume_sequencer
`timescale 1ns/1ps
module soalume_sequencer_tb;

    logic       clk = 0;
    logic       pd = 1;
    logic       bias_ok = 0;
    logic [7:0] cmp = 8'h00;
    logic [7:0] out;
    logic       bgood, osc_en;

    soalume_sequencer dut (.*);

    // Reference model: edges seen since the clear last lifted. The first two
    // fill the synchroniser and the next 26 are counted.
    int edges = 0;
    int failures = 0;
    int checks = 0;
    logic model_ready;

    always @(posedge clk or posedge pd or negedge bias_ok)
        if (pd || !bias_ok) edges <= 0;
        else if (edges < 28) edges <= edges + 1;

    assign model_ready = !pd && bias_ok && edges >= 28;

    task automatic check(string where);
        logic [7:0] want_out;
        logic       want_osc;
        #0.001;
        want_out = cmp & {8{model_ready}};
        want_osc = !pd && bias_ok && !model_ready;
        checks++;
        if (out !== want_out || bgood !== model_ready || osc_en !== want_osc) begin
            failures++;
            $display("FAIL %s t=%0t edges=%0d out=%b/%b bgood=%b/%b osc_en=%b/%b", where, $time,
                     edges, out, want_out, bgood, model_ready, osc_en, want_osc);
        end
    endtask

    // clock and per-cycle check
    always #5 clk = !clk;
    always @(negedge clk) #0.5 check("cycle");

    task automatic cycles(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic wake(int delay);
        #(delay) pd = 0;
        bias_ok = 1;
    endtask

    initial begin
        cycles(3);

        // plain wake-up, ready on the 28th edge
        wake(2);
        cycles(27);
        if (bgood !== 1'b0) begin failures++; $display("FAIL ready early"); end
        cycles(1);
        if (bgood !== 1'b1) begin failures++; $display("FAIL ready late"); end

        // cmp patterns through the open gates
        foreach (cmp[k]) begin
            cmp = 8'h01 << k; #1 check("walk");
        end
        for (int k = 0; k < 40; k++) begin
            cmp = $urandom; #1 check("random");
        end
        cmp = 8'hff; #1 check("all");

        // pd after ready drops out and bgood in the same instant
        #1 pd = 1; #0.01 check("pd after ready");
        cycles(2);
        bias_ok = 1;
        pd = 0;
        cycles(20);

        // pd mid-count restarts the count
        #1 pd = 1; #0.01 check("pd mid-count");
        cycles(1);
        pd = 0;
        cycles(28);
        if (bgood !== 1'b1) begin failures++; $display("FAIL no ready after mid-count pd"); end

        // bias_ok drop after ready, then mid-count
        cmp = 8'h5a;
        #1 bias_ok = 0; #0.01 check("bias_ok after ready");
        cycles(2);
        bias_ok = 1;
        cycles(10);
        #1 bias_ok = 0; #0.01 check("bias_ok mid-count");
        #3 bias_ok = 1;
        cycles(40);

        // short glitch on bias_ok between edges
        #2 bias_ok = 0; #1 bias_ok = 1;
        cycles(40);

        // release close to a clock edge
        pd = 1; cycles(2);
        @(posedge clk) #0.1 pd = 0;
        cycles(40);
        pd = 1; cycles(2);
        @(negedge clk) #4.9 pd = 0;
        cycles(40);

        // random drops of both controls
        for (int k = 0; k < 200; k++) begin
            @(negedge clk);
            #($urandom_range(1, 4));
            if ($urandom_range(0, 15) == 0) pd = !pd;
            if ($urandom_range(0, 15) == 0) bias_ok = !bias_ok;
            cmp = $urandom;
            #0.01 check("random controls");
        end

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
