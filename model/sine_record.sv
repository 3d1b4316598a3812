// Sine record of the model

module sine_record;
  timeunit 1ps;
  timeprecision 100fs;

  localparam real Pi = 3.14159265358979;
  localparam real Step = 2.5;

  real vinp = 1.0, vinn = 1.0;
  logic [3:0] trim;
  logic clk, rst_n = 0;
  logic [5:0] code;
  logic ovf, unf;

  real frequency, amplitude, phase_deg, vdd;
  int rows, trim_code, handle, trace;
  string path, trace_path;

  safefold_model dut (.*);

  // Drive the bench's sine, 1.0 V common mode, as the sources behind the 50 ohm inputs
  initial begin
    if (!($value$plusargs("frequency=%f", frequency) && $value$plusargs("amplitude=%f", amplitude) &&
          $value$plusargs("rows=%d", rows) && $value$plusargs("code=%d", trim_code) &&
          $value$plusargs("vdd=%f", vdd) && $value$plusargs("out=%s", path))) begin
      $display("sine record: needs +frequency +amplitude +rows +code +vdd +out, and +blocks for the model");
      $fatal(1);
    end
    if (!$value$plusargs("phase_deg=%f", phase_deg)) phase_deg = 0.0;
    if (trim_code < 0 || trim_code > 15 || rows < 1 || !(amplitude > 0.0) || !(frequency > 0.0)) begin
      $display("sine record: code %0d, %0d rows, amplitude %g V or frequency %g Hz is out of range", trim_code,
               rows, amplitude, frequency);
      $fatal(1);
    end
    trim = 4'(trim_code);
    forever begin
      vinp = 1.0 + amplitude / 2.0 * $sin(2.0 * Pi * frequency * $realtime * 1e-12 + phase_deg * Pi / 180.0);
      vinn = 2.0 - vinp;
      #(Step);
    end
  end

  sample_clock clock (.clk(clk));

  // Reset for the first 9 ns
  initial #9000 rst_n = 1;

  // Trace the source and the model's latch inputs every 10 ps for the first 30 ns, with +trace=FILE
  initial begin
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) begin
        $display("sine record: cannot write %s", trace_path);
        $fatal(1);
      end
      $fdisplay(trace, "time source fine0 to fine15 coarse0 coarse1 coarse2");
      repeat (3000) begin
        #10;
        $fwrite(trace, "%e %e", $realtime * 1e-12, vinp - vinn);
        for (int m = 0; m < 16; m++) $fwrite(trace, " %e", dut.latch_input[m]);
        for (int n = 2; n >= 0; n--) $fwrite(trace, " %e", dut.coarse_input[n]);
        $fwrite(trace, "\n");
      end
      $fclose(trace);
    end
  end

  // Write a row every 5 ns, as ngspice's wrdata of the outputs would
  initial begin
    #1;
    handle = $fopen(path, "w");
    if (handle == 0) begin
      $display("sine record: cannot write %s", path);
      $fatal(1);
    end
    $fdisplay(handle, " time code0 code1 code2 code3 code4 code5 ovf unf");
    for (int row = 0; row < rows; row++) begin
      if (row > 0) #5000;
      $fdisplay(handle, "%e %f %f %f %f %f %f %f %f", row * 5e-9, vdd * code[0], vdd * code[1], vdd * code[2],
                vdd * code[3], vdd * code[4], vdd * code[5], vdd * ovf, vdd * unf);
    end
    $fclose(handle);
    $display("sine record: %0d rows at code %0d, %g Hz, %g V into %s", rows, trim_code, frequency, amplitude, path);
    $finish;
  end

endmodule
