// Sampling clock of the model's benches

module sample_clock (
  output logic clk
);
  timeunit 1ps;
  timeprecision 100fs;

  // Run at 200 MHz, crossing half supply at 1.225 ns as the transistor benches' clock does
  initial begin
    clk = 0;
    #1225;
    forever begin
      clk = 1;
      #2500;
      clk = 0;
      #2500;
    end
  end

endmodule
