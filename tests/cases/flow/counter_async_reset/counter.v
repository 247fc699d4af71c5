// ---------------------------------------------------------------------------
// counter.v: 4-bit counter with an asynchronous reset, which must be refused
// ---------------------------------------------------------------------------

module yolt_counter_async (clk, reset_n, count);
    input            clk;
    input            reset_n;
    output reg [3:0] count;

    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            count <= 4'd0;
        else
            count <= count + 4'd1;

endmodule
