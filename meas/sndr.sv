// SNDR of a coherent record

module sndr;
  import record_pkg::*;

  // a sine of 32 LSB amplitude
  localparam real FullScalePower = 512.0;

  string path, spectrum_path;
  real vdd, frequency, rate, bin_exact;
  int skip, points, signal_bin, spur_bin, handle;
  record_t record;
  real real_part [MaxSamples];
  real imaginary_part [MaxSamples];
  real power [MaxSamples / 2 + 1];
  real signal_power, noise_power, sndr_db, spur_power;

  initial begin
    if (!($value$plusargs("data=%s", path) && $value$plusargs("vdd=%f", vdd) &&
          $value$plusargs("frequency=%f", frequency) && $value$plusargs("rate=%f", rate) &&
          $value$plusargs("skip=%d", skip) && $value$plusargs("points=%d", points))) begin
      $display("sndr: needs +data +vdd +frequency +rate +skip +points");
      $fatal(1);
    end

    // check the settings
    if (!(vdd > 0.0 && rate > 0.0 && frequency > 0.0) || skip < 0) begin
      $display("sndr: vdd, rate and frequency must be positive and skip not negative");
      $fatal(1);
    end
    if (points < 4 || points > MaxSamples || (points & (points - 1)) != 0) begin
      $display("sndr: %0d points is no power of two from 4 to %0d", points, MaxSamples);
      $fatal(1);
    end
    bin_exact = frequency * points / rate;
    if (!(bin_exact > 0.5 && bin_exact < points / 2 - 0.5)) begin
      $display("sndr: bin %.6g lies outside 1 to %0d", bin_exact, points / 2 - 1);
      $fatal(1);
    end
    signal_bin = $rtoi(bin_exact + 0.5);
    if (bin_exact - signal_bin > 1e-6 || signal_bin - bin_exact > 1e-6) begin
      $display("sndr: %.6g Hz is bin %.6f of %0d, not coherent", frequency, bin_exact, points);
      $fatal(1);
    end
    if (greatest_divisor(signal_bin, points) != 1) begin
      $display("sndr: bin %0d shares a factor with %0d points, so codes repeat", signal_bin,
               points);
      $fatal(1);
    end

    // read the record
    if (!read_record(path, vdd, skip, record)) $fatal(1);
    if (record.count != points) begin
      $display("sndr: %s holds %0d samples after skipping %0d rows, not %0d", path, record.count,
               skip, points);
      $fatal(1);
    end

    // transform the code centres
    for (int k = 0; k < points; k++) begin
      real_part[k] = record.code[k] + 0.5;
      imaginary_part[k] = 0.0;
    end
    transform(points);

    // fold into one-sided power, in LSB squared
    power[0] = magnitude_squared(0) / (1.0 * points * points);
    for (int k = 1; k < points / 2; k++)
      power[k] = 2.0 * magnitude_squared(k) / (1.0 * points * points);
    power[points / 2] = magnitude_squared(points / 2) / (1.0 * points * points);

    // sum signal, and noise and distortion without DC
    signal_power = power[signal_bin];
    noise_power = 0.0;
    spur_power = -1.0;
    spur_bin = -1;
    for (int k = 1; k <= points / 2; k++) begin
      if (k == signal_bin) continue;
      noise_power += power[k];
      if (power[k] > spur_power) begin
        spur_power = power[k];
        spur_bin = k;
      end
    end
    $display("sndr: %0d samples, signal in bin %0d, %.4f LSB amplitude, %.4f LSB rms noise",
             points, signal_bin, $sqrt(2.0 * signal_power), $sqrt(noise_power));
    if (!(signal_power > 0.0) || !(noise_power > 0.0)) begin
      $display("sndr: signal or noise power is zero, so no ratio can be formed");
      $fatal(1);
    end

    // write the spectrum for a plot
    if ($value$plusargs("spectrum=%s", spectrum_path)) begin
      handle = $fopen(spectrum_path, "w");
      if (handle == 0) begin
        $display("sndr: cannot write %s", spectrum_path);
        $fatal(1);
      end
      $fdisplay(handle, "bin frequency_hz power_dbfs");
      for (int k = 0; k <= points / 2; k++)
        $fdisplay(handle, "%0d %.6e %.3f", k, k * rate / points,
                  decibels(power[k] / FullScalePower));
      $fclose(handle);
      $display("sndr: spectrum written to %s", spectrum_path);
    end

    // print the figures
    sndr_db = decibels(signal_power / noise_power);
    $display("sndr: worst spur at %.6g Hz", spur_bin * rate / points);
    $display("sndr_db = %.3f", sndr_db);
    $display("signal_dbfs = %.3f", decibels(signal_power / FullScalePower));
    $display("enob_bits = %.3f", (sndr_db - 1.76) / 6.02);
    $display("worst_spur_dbc = %.3f", decibels(spur_power / signal_power));
    $display("worst_spur_bin = %0d", spur_bin);
    $finish;
  end

  function automatic int greatest_divisor(input int a, input int b);
    int remainder;
    while (b != 0) begin
      remainder = a % b;
      a = b;
      b = remainder;
    end
    return a;
  endfunction

  // Power ratio in dB, floored at -300 dB for empty bins
  function automatic real decibels(input real ratio);
    return ratio > 1e-30 ? 10.0 * $log10(ratio) : -300.0;
  endfunction

  function automatic real magnitude_squared(input int k);
    return real_part[k] * real_part[k] + imaginary_part[k] * imaginary_part[k];
  endfunction

  // In-place radix-2 FFT, decimation in time
  function automatic void transform(input int size);
    int j, half;
    real swap, angle, twiddle_real, twiddle_imaginary, product_real, product_imaginary;

    // reorder by bit reversal
    j = 0;
    for (int i = 0; i < size - 1; i++) begin
      if (i < j) begin
        swap = real_part[i]; real_part[i] = real_part[j]; real_part[j] = swap;
        swap = imaginary_part[i]; imaginary_part[i] = imaginary_part[j]; imaginary_part[j] = swap;
      end
      half = size / 2;
      while (half <= j) begin
        j -= half;
        half /= 2;
      end
      j += half;
    end

    // combine in stages of doubling span
    for (int span = 2; span <= size; span *= 2) begin
      half = span / 2;
      for (int k = 0; k < half; k++) begin
        angle = -2.0 * Pi * k / span;
        twiddle_real = $cos(angle);
        twiddle_imaginary = $sin(angle);
        for (int start = 0; start < size; start += span) begin
          product_real = twiddle_real * real_part[start + k + half]
                         - twiddle_imaginary * imaginary_part[start + k + half];
          product_imaginary = twiddle_real * imaginary_part[start + k + half]
                              + twiddle_imaginary * real_part[start + k + half];
          real_part[start + k + half] = real_part[start + k] - product_real;
          imaginary_part[start + k + half] = imaginary_part[start + k] - product_imaginary;
          real_part[start + k] += product_real;
          imaginary_part[start + k] += product_imaginary;
        end
      end
    end
  endfunction

endmodule
