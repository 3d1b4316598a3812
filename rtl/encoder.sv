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
  logic        half, flat, rest_high;
  logic [3:0]  offset;
  logic        a, b, c;
  logic [2:0]  region;
  logic [3:0]  lower, middle, upper, chosen, low;
  logic        same, down, up;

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

  // Locate the edge of the ring word
  // A clean ring word has one edge, at bit rest (the fine position modulo 16), or none when rest is 0. The code takes
  // offset = rest - 1 modulo 16, and each offset bit is set by a few runs of edge positions; an edge inside a run shows
  // as a difference between the bits at its ends. The edge is decoded directly, because a 16-bit popcount does not fit
  // the period at ss_n40C_1v60.
  assign half      = corrected[15];
  assign flat      = corrected[15] == corrected[0];
  assign rest_high = corrected[15] != corrected[8];

  assign offset[3] = corrected[8] == corrected[0];
  assign offset[2] = (corrected[8] != corrected[4]) | (corrected[12] == corrected[0]);
  assign offset[1] = (corrected[4] != corrected[2]) | (corrected[8] != corrected[6])
                   | (corrected[12] != corrected[10]) | (corrected[14] == corrected[0]);
  assign offset[0] = (corrected[2] != corrected[1]) | (corrected[4] != corrected[3])
                   | (corrected[6] != corrected[5]) | (corrected[8] != corrected[7])
                   | (corrected[10] != corrected[9]) | (corrected[12] != corrected[11])
                   | (corrected[14] != corrected[13]) | flat;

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

  // Clamp each group the region can align to
  // A group is {unf, ovf, code[5:4]}. Groups 0 and 1 hold N <= 0 and groups 6 and 7 hold N >= 65, which read 0 and 63.
  function automatic logic [3:0] clamp(logic [2:0] group);
    if (group <= 3'd1)
      clamp = 4'b1000;
    else if (group >= 3'd6)
      clamp = 4'b0111;
    else
      clamp = {2'b00, 2'(group - 3'd2)};
  endfunction

  assign lower  = clamp(region - 3'd1);
  assign middle = clamp(region);
  assign upper  = clamp(region + 3'd1);

  // Align the region with the fine half
  // The code is 16 * (group - 2) + offset, where the group is the aligned region, less one when rest is 0.
  // A region whose parity disagrees with the half moves down when rest >= 9 and up otherwise.
  assign same   = region[0] == half;
  assign down   = same ? flat : rest_high;
  assign up     = !same && !rest_high && !flat;
  assign chosen = down ? lower : up ? upper : middle;
  assign low    = (offset & {4{!chosen[3]}}) | {4{chosen[2]}};

  // Register the result
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= '0;
      ovf  <= 1'b0;
      unf  <= 1'b0;
    end else begin
      {unf, ovf, code} <= {chosen, low};
    end

endmodule
