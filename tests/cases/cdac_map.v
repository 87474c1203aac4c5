// A three-state buffer becomes the sampling switch onto the hold plate.
module \$_TBUF_ (input A, input E, output Y);
  accrue_sample_mim _TECHMAP_REPLACE_ (.A(A), .EN(E), .Z(Y));
endmodule
