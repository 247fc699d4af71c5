// ---------------------------------------------------------------------------
// counter.v: 4-bit counter with a synchronous reset
// ---------------------------------------------------------------------------

module yolt_counter (clk, reset, enable, count);
    input            clk;
    input            reset;
    input            enable;
    output reg [3:0] count;

    always @(posedge clk)
        if (reset)
            count <= 4'd0;
        else if (enable)
            count <= count + 4'd1;

endmodule
