// Two kit buffers in a chain, for the OpenSTA session over several corners.
module corners_top (A, Y);
  input A;
  output Y;
  wire middle;

  sky130_fd_sc_hd__buf_2 u1 (.A(A), .X(middle));
  sky130_fd_sc_hd__buf_2 u2 (.A(middle), .X(Y));
endmodule
