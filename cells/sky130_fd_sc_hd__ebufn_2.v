// Three-state buffer from the kit's hd library, enabled by TE_B low.
`timescale 1ns / 1ps

module sky130_fd_sc_hd__ebufn_2 (A, TE_B, Z);
  input A;
  input TE_B;
  output Z;

  bufif0 (Z, A, TE_B);

  specify
    (A => Z) = (0.1, 0.1);
    (TE_B => Z) = (0.1, 0.1, 0.1, 0.1, 0.1, 0.1);
  endspecify
endmodule
