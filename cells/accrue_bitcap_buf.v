// Buffer that drives a 20 fF MIM bit plate.
`timescale 1ns / 1ps

module accrue_bitcap_buf (A, Y);
  input A;
  output Y;

  buf (Y, A);

  specify
    (A => Y) = (0.1902, 0.1691);
  endspecify
endmodule
