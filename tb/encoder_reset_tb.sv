// Encoder reset test

module encoder_reset_tb;

  timeunit 1ns;
  timeprecision 1ps;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [15:0] fine;
  logic [2:0]  coarse;
  logic [5:0]  code;
  logic        ovf, unf;
  int          unknown = 0;
  int          checks = 0;

  encoder dut (.*);

  always #2.5 clk = ~clk;

  // Count output bits that are X or Z
  task automatic inspect(string phase);
    logic [7:0] word;
    int         found;
    word  = {unf, ovf, code};
    found = 0;
    foreach (word[i])
      if (word[i] !== 1'b0 && word[i] !== 1'b1)
        found++;
    checks++;
    unknown += found;
    if (found > 0)
      $display("%s: unf %b ovf %b code %b", phase, unf, ovf, code);
  endtask

  // Make a random word with some bits unknown
  function automatic logic [18:0] mixed_word();
    logic [18:0] word;
    logic [18:0] mask;
    word = 19'($urandom);
    mask = 19'($urandom);
    foreach (word[i])
      if (mask[i] && i % 3 == 0)
        word[i] = 1'bx;
    return word;
  endfunction

  initial begin
    // Start with every input unknown
    rst_n  = 1'bx;
    fine   = 'x;
    coarse = 'x;
    repeat (4) @(negedge clk);

    // Assert reset with the inputs unknown
    rst_n = 1'b0;
    #0.5;
    inspect("reset asserted");
    repeat (4) begin
      @(negedge clk);
      inspect("reset held, inputs unknown");
    end
    $display("reset held with unknown inputs");

    // Hold reset while the inputs change
    repeat (16) begin
      @(negedge clk);
      {coarse, fine} = mixed_word();
      inspect("reset held, inputs mixed");
      @(negedge clk);
      {coarse, fine} = 19'($urandom);
      inspect("reset held, inputs random");
    end
    $display("reset held with mixed and random inputs, %0d checks", checks);

    // Release reset with the inputs unknown
    // The first edge after release shows the reset value of the input register, so the inputs stay unknown until then.
    @(negedge clk);
    {coarse, fine} = 'x;
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #0.5;
    inspect("first edge after release");
    $display("released with unknown inputs");

    // Clock known inputs through both stages
    repeat (2) begin
      @(negedge clk);
      {coarse, fine} = 19'($urandom);
    end
    repeat (32) begin
      @(negedge clk);
      {coarse, fine} = 19'($urandom);
      inspect("running");
    end
    $display("released and ran 32 random samples, %0d checks", checks);

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
