// Inverter from the kit's hd library.
`timescale 1ns / 1ps

module sky130_fd_sc_hd__inv_1 (A, Y);
  input A;
  output Y;

  not (Y, A);

  specify
    (A => Y) = (0.1, 0.1);
  endspecify
endmodule
