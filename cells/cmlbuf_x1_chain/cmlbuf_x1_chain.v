// cmlbuf_x1_chain: cmlbias with two cmlbuf_x1 abutted to its right, Y = A, Y_N = !A
// A_N is the complement of A, and legal inputs switch together (A ^ A_N). IREF is the
// bias current and VBN and SWREF are cmlbias's analog outputs, which the model leaves
// undriven.
`timescale 1ns/1ps

module cmlbuf_x1_chain (
    input  wire A,
    input  wire A_N,
    output wire Y,
    output wire Y_N,
    input  wire IREF,
    output wire VBN,
    output wire SWREF,
    inout  wire VDD,
    inout  wire VSS
);

  assign Y = A;
  assign Y_N = ~A;

endmodule
