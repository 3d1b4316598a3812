// Beat-test peak error

module beat_error;
  import record_pkg::*;

  string path;
  real vdd, frequency, rate, phase;
  int skip;
  record_t record;
  fit_t fit;
  real error, peak;
  int peak_sample, flagged;

  initial begin
    if (!read_settings(path, vdd, frequency, rate, phase, skip)) begin
      $display("beat_error: needs +data +vdd +frequency +rate +phase +skip");
      $fatal(1);
    end

    // read and fit gain, offset and delay
    if (!read_record(path, vdd, skip, record)) $fatal(1);
    fit = fit_sine(record, frequency, rate, phase);
    $display("beat_error: %0d samples, %0d in the fit, gain %.3f LSB, offset %.3f LSB, delay %.1f ps, rms %.3f LSB",
             record.count, fit.used, fit.gain, fit.offset, fit.delay * 1e12, fit.rms);
    if (fit.used < record.count / 2) begin
      $display("beat_error: under half of the samples fit within 2 LSB");
      $fatal(1);
    end

    // worst distance of a code centre from the fitted ideal sample
    peak = 0; peak_sample = -1; flagged = 0;
    for (int k = 0; k < record.count; k++) begin
      if (record.ovf[k] || record.unf[k]) flagged++;
      error = record.code[k] + 0.5 - ideal_position(fit, k, frequency, rate, phase);
      if (error < 0) error = -error;
      if (error > peak) begin
        peak = error;
        peak_sample = k;
      end
    end
    if (flagged > 0) $display("beat_error: %0d samples carry a flag", flagged);
    $display("beat_error: worst at sample %0d, code %0d", peak_sample, record.code[peak_sample]);
    $display("peak_error_lsb = %.4f", peak);
    $finish;
  end

endmodule
