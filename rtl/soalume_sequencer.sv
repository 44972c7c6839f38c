// Wake-up sequencer. While pd is high or bias_ok is low every register is
// cleared asynchronously, so out and bgood drop together at once. When the
// clear lifts, a two-stage synchroniser on clk releases a 5-bit counter, and
// after 26 further clock edges `ready` opens the outputs and stops the timer.
module soalume_sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic       bias_ok,
    input  logic [7:0] cmp,
    output logic [7:0] out,
    output logic       bgood,
    output logic       osc_en
);

    logic       clear_n;
    logic [1:0] sync;
    logic [4:0] count;
    logic       ready;

    assign clear_n = !pd && bias_ok;

    // release synchroniser
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end

    // wake-up count
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count <= 5'd0;
            ready <= 1'b0;
        end else if (sync[1] && !ready) begin
            count <= count + 5'd1;
            if (count == 5'd25) ready <= 1'b1;
        end
    end

    // outputs
    assign out    = cmp & {8{ready}};
    assign bgood  = ready;
    assign osc_en = clear_n && !ready;

endmodule
