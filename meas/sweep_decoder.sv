// Latch decisions decoded through the encoder

module sweep_decoder;
  import sweep_pkg::*;

  logic clk, rst_n;
  logic [15:0] fine;
  logic [2:0] coarse;
  logic [5:0] code;
  logic ovf, unf;

  encoder decoder (.clk(clk), .rst_n(rst_n), .fine(fine), .coarse(coarse), .code(code),
                   .ovf(ovf), .unf(unf));

  initial begin
    clk = 0;
    rst_n = 0;
    fine = '0;
    coarse = '0;
  end

  // Decide each latch on its input less its shift, and decode every row to a
  // level: -1 for underflow, 64 for overflow, else the code
  task automatic decode(const ref sweep_t sweep, input real shift [Latches], ref int level [MaxRows]);
    rst_n = 0;
    for (int i = 0; i < sweep.count; i++) begin
      for (int m = 0; m < FineLatches; m++) fine[m] = sweep.latch_input[i][m] - shift[m] > 0.0;
      for (int m = 0; m < 3; m++)
        coarse[m] = sweep.latch_input[i][FineLatches + m] - shift[FineLatches + m] > 0.0;
      #1 rst_n = 1;
      repeat (2) begin
        #1 clk = 1;
        #1 clk = 0;
      end
      level[i] = unf ? -1 : (ovf ? 64 : int'(code));
    end
  endtask

endmodule
