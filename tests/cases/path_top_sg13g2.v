// The SG13G2 kit buffer and two kit inverters driving the bit-plate buffer, for the
// timed-path check.
module path_top_sg13g2 (A, Y);
  input A;
  output Y;
  wire n1, n2, n3;

  sg13g2_buf_2 u1 (.A(A), .X(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(n2));
  sg13g2_inv_1 u3 (.A(n2), .Y(n3));
  accrue_sg13g2_bitcap_buf u4 (.A(n3), .X(Y));
endmodule
