// ---------------------------------------------------------------------------
// chain.v: twenty Yolt cells in a chain, buf_2 and inv_1 by turns
// ---------------------------------------------------------------------------

module yolt_chain (a, y);
    input  a;
    output y;

    wire [19:0] n;

    yolt__buf_2 stage_00 (.A(a), .X(n[0]));
    yolt__inv_1 stage_01 (.A(n[0]), .Y(n[1]));
    yolt__buf_2 stage_02 (.A(n[1]), .X(n[2]));
    yolt__inv_1 stage_03 (.A(n[2]), .Y(n[3]));
    yolt__buf_2 stage_04 (.A(n[3]), .X(n[4]));
    yolt__inv_1 stage_05 (.A(n[4]), .Y(n[5]));
    yolt__buf_2 stage_06 (.A(n[5]), .X(n[6]));
    yolt__inv_1 stage_07 (.A(n[6]), .Y(n[7]));
    yolt__buf_2 stage_08 (.A(n[7]), .X(n[8]));
    yolt__inv_1 stage_09 (.A(n[8]), .Y(n[9]));
    yolt__buf_2 stage_10 (.A(n[9]), .X(n[10]));
    yolt__inv_1 stage_11 (.A(n[10]), .Y(n[11]));
    yolt__buf_2 stage_12 (.A(n[11]), .X(n[12]));
    yolt__inv_1 stage_13 (.A(n[12]), .Y(n[13]));
    yolt__buf_2 stage_14 (.A(n[13]), .X(n[14]));
    yolt__inv_1 stage_15 (.A(n[14]), .Y(n[15]));
    yolt__buf_2 stage_16 (.A(n[15]), .X(n[16]));
    yolt__inv_1 stage_17 (.A(n[16]), .Y(n[17]));
    yolt__buf_2 stage_18 (.A(n[17]), .X(n[18]));
    yolt__inv_1 stage_19 (.A(n[18]), .Y(n[19]));

    assign y = n[19];

endmodule
