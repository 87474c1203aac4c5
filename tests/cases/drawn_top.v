// One kit inverter between two ports, for the drawn point of the load grid.
module drawn_top (A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(Y));
endmodule
