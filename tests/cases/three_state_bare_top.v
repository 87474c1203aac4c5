// A three-state output with a 1.5 pF pin alone on an output port.
module three_state_bare_top (a, en, z);
  input a;
  input en;
  output z;

  hold_switch u1 (.A(a), .EN(en), .Z(z));
endmodule
