// A sampling switch, a kit three-state buffer onto an inverter, and a DAC bit driver behind buf_2.
module power_top (a, en, te_b, b, z, y, dac);
  input a;
  input en;
  input te_b;
  input b;
  output z;
  output y;
  output dac;
  wire bus;
  wire m;

  accrue_sample_mim u1 (.A(a), .EN(en), .Z(z));
  sky130_fd_sc_hd__ebufn_2 u2 (.A(a), .TE_B(te_b), .Z(bus));
  sky130_fd_sc_hd__inv_1 u3 (.A(bus), .Y(y));
  sky130_fd_sc_hd__buf_2 u4 (.A(b), .X(m));
  accrue_bitcap_buf u5 (.A(m), .Y(dac));
endmodule
