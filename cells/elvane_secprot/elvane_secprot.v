// elvane_secprot: PAD and CORE are one node through the series resistor
`timescale 1ns / 1ps

module elvane_secprot (
    inout PAD,
    inout CORE,
    inout VDD,
    inout VSS
);

    tran series (PAD, CORE);

endmodule
