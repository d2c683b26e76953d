// cmlbias: VBN from IREF for every x1 tail, and SWREF, the CML swing at DC
// The cell is analog and has no logic, so the model gives pin directions only.
`timescale 1ns/1ps

module cmlbias (
    input  wire IREF,
    output wire VBN,
    output wire SWREF,
    inout  wire VDD,
    inout  wire VSS
);

endmodule
