// Sampling switch onto a 1.5 pF pfet gate hold plate, enabled by EN.
`timescale 1ns / 1ps

module accrue_sample_pmos (A, EN, Z);
  input A;
  input EN;
  output Z;

  bufif1 (Z, A, EN);

  specify
    (A => Z) = (1.0, 1.0);
    (EN => Z) = (1.0, 1.0, 0.1, 1.0, 0.1, 1.0);
  endspecify
endmodule
