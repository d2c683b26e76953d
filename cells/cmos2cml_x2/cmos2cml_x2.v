// cmos2cml_x2: CMOS in, CML out, Y = A, Y_N = !A, twice the tail and drive of cmos2cml_x1
// VBN is the tail bias, a voltage that the model does not use.
`timescale 1ns/1ps

module cmos2cml_x2 (
    input  wire A,
    output wire Y,
    output wire Y_N,
    input  wire VBN,
    inout  wire VDD,
    inout  wire VSS
);

  assign Y = A;
  assign Y_N = ~A;

endmodule
