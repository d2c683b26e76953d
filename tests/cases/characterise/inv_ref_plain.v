// inv_ref: reference inverter, Y = !A
`timescale 1ns/1ps

module inv_ref (
    input  wire A,
    output wire Y,
    inout  wire VDD,
    inout  wire VSS
);

  assign Y = ~A;

endmodule
