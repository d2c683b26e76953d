// cmlpair_x1: cmos2cml_x1 abutted to cml2cmos_x1, CMOS in and out, Y = A
// VBN is the tail bias of both cells, a voltage that the model does not use.
`timescale 1ns/1ps

module cmlpair_x1 (
    input  wire A,
    output wire Y,
    input  wire VBN,
    inout  wire VDD,
    inout  wire VSS
);

  assign Y = A;

endmodule
