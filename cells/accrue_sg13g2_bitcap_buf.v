// Buffer that drives a 20 fF cap_cmim bit plate.
`timescale 1ns / 1ps

module accrue_sg13g2_bitcap_buf (A, X);
  input A;
  output X;

  buf (X, A);

  specify
    (A => X) = (0.1, 0.1);
  endspecify
endmodule
