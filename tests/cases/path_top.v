// Kit buffer driving the bit-plate buffer, for the timed-path check.
module path_top (A, Y);
  input A;
  output Y;
  wire middle;

  sky130_fd_sc_hd__buf_2 u1 (.A(A), .X(middle));
  accrue_bitcap_buf u2 (.A(middle), .Y(Y));
endmodule
