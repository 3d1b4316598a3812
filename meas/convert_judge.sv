// Conversion judge

module convert_judge;
  import record_pkg::*;

  string path;
  real vdd, frequency, rate, phase;
  int skip;
  record_t record;
  fit_t fit;
  int gross, due_over, due_under;
  real position, expected, centre;

  initial begin
    if (!read_settings(path, vdd, frequency, rate, phase, skip)) begin
      $display("convert_judge: needs +data +vdd +frequency +rate +phase +skip");
      $fatal(1);
    end

    // read and fit
    if (!read_record(path, vdd, skip, record)) $fatal(1);
    fit = fit_sine(record, frequency, rate, phase);
    $display("convert_judge: %0d samples, %0d in the fit, gain %.3f LSB, offset %.3f LSB, delay %.1f ps, rms %.3f LSB",
             record.count, fit.used, fit.gain, fit.offset, fit.delay * 1e12, fit.rms);
    if (fit.used < 3) begin
      $display("convert_judge: too few samples within range to fit");
      $fatal(1);
    end

    // judge each sample against the fitted ideal converter
    gross = 0; due_over = 0; due_under = 0;
    for (int k = 0; k < record.count; k++) begin
      position = ideal_position(fit, k, frequency, rate, phase);
      if (position > 66.0) due_over++;
      if (position < -2.0) due_under++;

      // a flag is wrong where the ideal sample lies over 2 LSB from the edge
      if (record.ovf[k] && position < 62.0) begin gross++; report(k, position, "ovf not due"); end
      if (record.unf[k] && position > 2.0) begin gross++; report(k, position, "unf not due"); end
      if (!record.ovf[k] && position > 66.0) begin gross++; report(k, position, "ovf missing"); end
      if (!record.unf[k] && position < -2.0) begin gross++; report(k, position, "unf missing"); end

      // a flag contradicting its own code
      if ((record.ovf[k] && record.code[k] != 63) || (record.unf[k] && record.code[k] != 0) ||
          (record.ovf[k] && record.unf[k])) begin
        gross++; report(k, position, "flag against code");
      end

      // code off by over 2 LSB from the clamped ideal
      expected = position < 0.0 ? 0.0 : (position > 64.0 ? 64.0 : position);
      centre = record.code[k] + 0.5;
      if (centre - expected > 2.0 || expected - centre > 2.0) begin
        gross++; report(k, position, "code off");
      end
    end

    // the record must exercise both flags
    $display("convert_judge: %0d samples due overflow, %0d due underflow", due_over, due_under);
    if (due_over == 0 || due_under == 0) begin
      $display("convert_judge: the record never goes beyond both ends of the range");
      $fatal(1);
    end

    $display("gross_errors = %0d", gross);
    $finish;
  end

  function automatic void report(input int k, input real ideal, input string what);
    if (gross <= 20)
      $display("convert_judge: sample %0d code %0d ovf %0d unf %0d ideal %.2f LSB: %s", k,
               record.code[k], record.ovf[k], record.unf[k], ideal, what);
  endfunction

endmodule
