// Inverter from the kit's sg13g2_stdcell library.
`timescale 1ns / 1ps

module sg13g2_inv_1 (A, Y);
  input A;
  output Y;

  not (Y, A);

  specify
    (A => Y) = (0.1, 0.1);
  endspecify
endmodule
