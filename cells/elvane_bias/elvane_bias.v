// elvane_bias: analog bias source, no logic
`timescale 1ns / 1ps

module elvane_bias (
    input VREF,
    output VBN,
    inout VDD,
    inout VSS
);

endmodule
