module inv_ref (input wire A, output wire Y, inout wire VDD, inout wire VSS);

  assign Y = ~A;

  specify
    (A => Y) = (0.500, 0.400);
  endspecify

  specify
    (A => Y) = (0.600, 0.500);
  endspecify

endmodule
