// cml2cmos_x2: CML in, CMOS out, Y = A, twice the drive of cml2cmos_x1
// A_N is the complement of A, and legal inputs switch together (A ^ A_N), so Y follows
// A alone. VBN is the tail bias, a voltage that the model does not use.
`timescale 1ns/1ps

module cml2cmos_x2 (
    input  wire A,
    input  wire A_N,
    output wire Y,
    input  wire VBN,
    inout  wire VDD,
    inout  wire VSS
);

  assign Y = A;

endmodule
