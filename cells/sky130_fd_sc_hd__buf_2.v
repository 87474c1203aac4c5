// Two-stage buffer from the kit's hd library.
`timescale 1ns / 1ps

module sky130_fd_sc_hd__buf_2 (A, X);
  input A;
  output X;

  buf (X, A);

  specify
    (A => X) = (0.1166, 0.1328);
  endspecify
endmodule
