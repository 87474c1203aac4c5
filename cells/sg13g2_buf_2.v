// Two-stage buffer from the kit's sg13g2_stdcell library.
`timescale 1ns / 1ps

module sg13g2_buf_2 (A, X);
  input A;
  output X;

  buf (X, A);

  specify
    (A => X) = (0.1, 0.1);
  endspecify
endmodule
