// A three-state output with a 1.5 pF pin that drives one small load.
module three_state_top (a, en, y);
  input a;
  input en;
  output y;
  wire hold;

  hold_switch u1 (.A(a), .EN(en), .Z(hold));
  small_load u2 (.A(hold), .Y(y));
endmodule
