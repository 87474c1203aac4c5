// Four bits of a SAR capacitor-DAC slice with the sampling switch onto its hold plate.
module cdac_slice (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       compare,
  input  logic       vin,
  output logic [3:0] bit_out,
  output tri         hold
);
  logic [3:0] code;
  logic [3:0] trial;

  // SUCCESSIVE APPROXIMATION
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= 4'b0000;
      trial <= 4'b1000;
    end else if (start) begin
      code  <= 4'b1000;
      trial <= 4'b0100;
    end else if (trial != 4'b0000) begin
      code  <= (compare ? code : code & ~(trial << 1)) | trial;
      trial <= trial >> 1;
    end
  end

  // BIT DRIVERS AND SAMPLING SWITCH
  assign bit_out = code;
  assign hold = start ? vin : 1'bz;
endmodule
