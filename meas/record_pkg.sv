// Converter record and sine fit

package record_pkg;

  localparam int MaxSamples = 8192;
  localparam real Pi = 3.14159265358979;

  typedef struct {
    int count;
    int code [MaxSamples];
    bit ovf [MaxSamples];
    bit unf [MaxSamples];
  } record_t;

  typedef struct {
    real gain;
    real offset;
    real delay;
    real rms;
    int used;
  } fit_t;

  // Read an ngspice wrdata file: a header line, then time, code0..code5, ovf, unf
  // as voltages. Row j holds sample j - skip. Returns 0 on a missing or garbled file.
  function automatic bit read_record(input string path, input real vdd, input int skip,
                                     output record_t record);
    int handle;
    int status;
    int row;
    string header;
    real time_value;
    real value [8];

    record.count = 0;
    if (!rows_valid(path, vdd)) return 0;
    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("record: cannot open %s", path);
      return 0;
    end

    status = $fgets(header, handle);
    if (status == 0) begin
      $display("record: %s is empty", path);
      $fclose(handle);
      return 0;
    end

    row = 0;
    while (!$feof(handle)) begin
      status = $fscanf(handle, " %f %f %f %f %f %f %f %f %f", time_value, value[0], value[1],
                       value[2], value[3], value[4], value[5], value[6], value[7]);
      if (status == -1 || status == 0) break;
      if (status != 9) begin
        $display("record: %s row %0d has %0d fields, not 9", path, row, status);
        $fclose(handle);
        return 0;
      end
      foreach (value[i]) begin
        if (value[i] < -0.2 * vdd || value[i] > 1.2 * vdd) begin
          $display("record: %s row %0d column %0d is %f, no logic level", path, row, i, value[i]);
          $fclose(handle);
          return 0;
        end
      end
      if (row >= skip) begin
        if (record.count >= MaxSamples) begin
          $display("record: %s has over %0d samples", path, MaxSamples);
          $fclose(handle);
          return 0;
        end
        record.code[record.count] = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
          if (value[bit_index] > 0.5 * vdd) record.code[record.count] += 1 << bit_index;
        record.ovf[record.count] = value[6] > 0.5 * vdd;
        record.unf[record.count] = value[7] > 0.5 * vdd;
        record.count++;
      end
      row++;
    end
    $fclose(handle);

    if (record.count == 0) begin
      $display("record: %s holds no sample", path);
      return 0;
    end
    return 1;
  endfunction

  // Plain decimal number: sign, digits with one point, optional exponent
  function automatic bit is_number(input string word);
    int i, digits;
    i = 0;
    digits = 0;
    if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
    while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin i++; digits++; end
    if (i < word.len() && word[i] == ".") begin
      i++;
      while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
      i++;
      if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
      digits = 0;
      while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == word.len();
  endfunction

  // Check every row for nine numbers and logic levels. Verilator's %f takes words
  // such as "e" as a number, so each field is split out and checked by hand.
  function automatic bit rows_valid(input string file_name, input real supply);
    int file, row, fields, first;
    string line, word;
    real value;

    file = $fopen(file_name, "r");
    if (file == 0) begin
      $display("record: cannot open %s", file_name);
      return 0;
    end
    if ($fgets(line, file) == 0) begin
      $display("record: %s is empty", file_name);
      $fclose(file);
      return 0;
    end

    row = 0;
    while ($fgets(line, file) != 0) begin
      fields = 0;
      first = -1;
      for (int i = 0; i <= line.len(); i++) begin
        if (i < line.len() && line[i] != " " && line[i] != "\t" && line[i] != "\n" &&
            line[i] != "\r") begin
          if (first < 0) first = i;
          continue;
        end
        if (first < 0) continue;
        word = line.substr(first, i - 1);
        first = -1;
        if (!is_number(word)) begin
          $display("record: %s row %0d field %0d is '%s', not a number", file_name, row, fields,
                   word);
          $fclose(file);
          return 0;
        end
        value = word.atoreal();
        if (fields > 0 && (value < -0.2 * supply || value > 1.2 * supply)) begin
          $display("record: %s row %0d field %0d is %s, no logic level", file_name, row, fields,
                   word);
          $fclose(file);
          return 0;
        end
        fields++;
      end

      // blank lines are harmless, any other count is not
      if (fields != 0 && fields != 9) begin
        $display("record: %s row %0d has %0d fields, not 9", file_name, row, fields);
        $fclose(file);
        return 0;
      end
      if (fields == 9) row++;
    end
    $fclose(file);
    return 1;
  endfunction

  // Settings of a sine-record measurement from its plusargs
  function automatic bit read_settings(output string path, output real vdd, output real frequency,
                                       output real rate, output real phase, output int skip);
    return $value$plusargs("data=%s", path) && $value$plusargs("vdd=%f", vdd) &&
           $value$plusargs("frequency=%f", frequency) && $value$plusargs("rate=%f", rate) &&
           $value$plusargs("phase=%f", phase) && $value$plusargs("skip=%d", skip);
  endfunction

  // Unit sine at sample k, shifted by delay (seconds)
  function automatic real stimulus(input int k, input real frequency, input real rate,
                                   input real phase, input real delay);
    return $sin(2.0 * Pi * frequency * (k / rate + delay) + phase);
  endfunction

  // Least-squares gain and offset of code centres against the sine, for one delay.
  // Only codes 1 to 62 take part, and flags are left out because they are judged
  // against the fit. With a previous fit given, samples over 2 LSB from it are left out.
  function automatic bit take(input record_t record, input int k, input fit_t previous,
                              input real frequency, input real rate, input real phase);
    real residual;
    if (record.code[k] < 1 || record.code[k] > 62) return 0;
    if (previous.used == 0) return 1;
    residual = record.code[k] + 0.5 - (previous.gain * stimulus(k, frequency, rate, phase,
                                                                 previous.delay) + previous.offset);
    return residual < 2.0 && residual > -2.0;
  endfunction

  function automatic fit_t fit_at(input record_t record, input real frequency, input real rate,
                                  input real phase, input real delay, input fit_t previous);
    fit_t fit;
    real sx, sy, sxx, sxy, x, y, determinant, residual, sum_squares;
    int n;

    sx = 0; sy = 0; sxx = 0; sxy = 0; n = 0;
    for (int k = 0; k < record.count; k++) begin
      if (!take(record, k, previous, frequency, rate, phase)) continue;
      x = stimulus(k, frequency, rate, phase, delay);
      y = record.code[k] + 0.5;
      sx += x; sy += y; sxx += x * x; sxy += x * y; n++;
    end

    fit.used = n;
    fit.delay = delay;
    determinant = n * sxx - sx * sx;
    if (n < 3 || determinant <= 0.0) begin
      fit.gain = 0; fit.offset = 0; fit.rms = 1e9;
      return fit;
    end
    fit.gain = (n * sxy - sx * sy) / determinant;
    fit.offset = (sy - fit.gain * sx) / n;

    sum_squares = 0;
    for (int k = 0; k < record.count; k++) begin
      if (!take(record, k, previous, frequency, rate, phase)) continue;
      residual = record.code[k] + 0.5 - (fit.gain * stimulus(k, frequency, rate, phase, delay)
                                          + fit.offset);
      sum_squares += residual * residual;
    end
    fit.rms = $sqrt(sum_squares / n);
    return fit;
  endfunction

  // Search the delay over one sample period, coarse grid then fine
  function automatic fit_t search(input record_t record, input real frequency, input real rate,
                                  input real phase, input fit_t previous);
    fit_t best, trial;
    real step, centre;

    best.rms = 1e9;
    best.used = 0;
    step = 1.0 / rate / 200.0;
    for (int i = -100; i <= 100; i++) begin
      trial = fit_at(record, frequency, rate, phase, i * step, previous);
      if (trial.rms < best.rms) best = trial;
    end
    centre = best.delay;
    for (int i = -50; i <= 50; i++) begin
      trial = fit_at(record, frequency, rate, phase, centre + i * step / 50.0, previous);
      if (trial.rms < best.rms) best = trial;
    end
    return best;
  endfunction

  // Fit twice, the second time without the samples that the first fit finds gross
  function automatic fit_t fit_sine(input record_t record, input real frequency, input real rate,
                                    input real phase);
    fit_t none;
    none.used = 0;
    return search(record, frequency, rate, phase, search(record, frequency, rate, phase, none));
  endfunction

  // Fitted ideal position of sample k, in LSB
  function automatic real ideal_position(input fit_t fit, input int k, input real frequency,
                                         input real rate, input real phase);
    return fit.gain * stimulus(k, frequency, rate, phase, fit.delay) + fit.offset;
  endfunction

endpackage
