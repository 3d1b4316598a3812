// Folding ADC encoder

module encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] fine,
  input  logic [2:0]  coarse,
  output logic [5:0]  code,
  output logic        ovf,
  output logic        unf
);

  logic [15:0] fine_reg;
  logic [2:0]  coarse_reg;
  logic [15:0] below, above, corrected;
  logic [4:0]  ones, count;
  logic        half;
  logic [3:0]  rest;
  logic        a, b, c;
  logic [2:0]  region, aligned;
  logic [6:0]  position;
  logic        under, over;

  // Sample the latches
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fine_reg   <= '0;
      coarse_reg <= '0;
    end else begin
      fine_reg   <= fine;
      coarse_reg <= coarse;
    end

  // Take the majority of each bit and its ring neighbours
  // Past either end the ring continues inverted, so bit 0 sees NOT bit 15 and bit 15 sees NOT bit 0.
  assign below     = {fine_reg[14:0], ~fine_reg[15]};
  assign above     = {~fine_reg[0], fine_reg[15:1]};
  assign corrected = (below & fine_reg) | (below & above) | (fine_reg & above);

  // Count the cyclic position
  always_comb begin
    ones = '0;
    for (int i = 0; i < 16; i++)
      ones = ones + 5'(corrected[i]);
  end

  assign count = corrected[0] ? ones : 5'd0 - ones;
  assign half  = count[4];
  assign rest  = count[3:0];

  // Decode the coarse region
  // The region is held offset by two, 1 for R = -1 up to 6 for R = 4.
  // B set means 16 < p < 48 whatever C says, so the impossible 010 and 110 decode as 011 and 111.
  assign {a, b, c} = coarse_reg;

  always_comb
    if (b)
      region = a ? 3'd4 : 3'd3;
    else if (c)
      region = a ? 3'd5 : 3'd2;
    else
      region = a ? 3'd6 : 3'd1;

  // Align the region with the fine half
  assign aligned = (region[0] == half) ? region
                 : (rest >= 4'd9)      ? region - 3'd1
                 :                       region + 3'd1;

  // Clamp to the range
  // The position is N + 32, so N <= 0 and N >= 65 become 32 and 97.
  assign position = {aligned, rest};
  assign under    = position <= 7'd32;
  assign over     = position >= 7'd97;

  // Register the result
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= '0;
      ovf  <= 1'b0;
      unf  <= 1'b0;
    end else begin
      code <= under ? 6'd0 : over ? 6'd63 : 6'(position - 7'd33);
      ovf  <= over;
      unf  <= under;
    end

endmodule
