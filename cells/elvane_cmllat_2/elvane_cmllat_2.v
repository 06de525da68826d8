// elvane_cmllat_2: Q follows D while CLK is high and holds while CLK is low, Q_N is its complement
`timescale 1ns / 1ps

module elvane_cmllat_2 (
    input D,
    input D_N,
    input CLK,
    input CLK_N,
    output Q,
    output Q_N,
    input VBN,
    inout VDD,
    inout VSS
);

    reg stored;

    always @(CLK or D)
        if (CLK)
            stored = D;

    assign Q = stored;
    assign Q_N = ~stored;

`include "elvane_cmllat_2_specify.vh"

endmodule
