// Four bits of a SAR capacitor-DAC register driving its bit outputs, with no sampling
// switch: the mapping case of a kit whose switch is not built yet.
module cdac_bits (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       compare,
  output logic [3:0] bit_out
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

  // BIT DRIVERS
  assign bit_out = code;
endmodule
