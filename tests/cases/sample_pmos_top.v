// The pfet-plate sampling switch alone on an output port, whose load the script sets.
module sample_pmos_top (a, en, z);
  input a;
  input en;
  output z;

  accrue_sample_pmos u1 (.A(a), .EN(en), .Z(z));
endmodule
