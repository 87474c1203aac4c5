// Two buffers in a chain, for the hand-worked power sum.
module power_two (a, y);
  input a;
  output y;
  wire m;

  bufh u1 (.A(a), .Y(m));
  bufh u2 (.A(m), .Y(y));
endmodule
