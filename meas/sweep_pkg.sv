// Latch-input sweeps written by ngspice

package sweep_pkg;

  localparam int MaxRows = 20000;
  localparam int Latches = 19;
  localparam int FineLatches = 16;

  typedef struct {
    int count;
    real input_volts [MaxRows];
    real latch_input [MaxRows][Latches];
  } sweep_t;

  // Append one wrdata file to a sweep: a header line, then the input and the
  // 16 fine and 3 coarse latch inputs on each row. The input must rise through
  // the whole sweep, also from one file to the next. Returns 0 on a missing,
  // empty, short or garbled file.
  function automatic bit append_sweep(input string path, ref sweep_t sweep);
    int handle;
    int fields;
    int row;
    string line;
    real volts;
    real v [Latches];

    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("sweep: cannot open %s", path);
      return 0;
    end
    if ($fgets(line, handle) == 0) begin
      $display("sweep: %s is empty", path);
      $fclose(handle);
      return 0;
    end

    row = 0;
    while ($fgets(line, handle) != 0) begin
      fields = $sscanf(line, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f", volts,
                       v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], v[8], v[9], v[10], v[11],
                       v[12], v[13], v[14], v[15], v[16], v[17], v[18]);
      if (fields <= 0 && row > 0 && is_blank(line)) continue;
      if (fields != Latches + 1) begin
        $display("sweep: %s row %0d is short or garbled", path, row);
        $fclose(handle);
        return 0;
      end
      if (sweep.count > 0 && volts <= sweep.input_volts[sweep.count - 1]) begin
        $display("sweep: %s input does not rise at row %0d", path, row);
        $fclose(handle);
        return 0;
      end
      if (sweep.count >= MaxRows) begin
        $display("sweep: over %0d rows with %s", MaxRows, path);
        $fclose(handle);
        return 0;
      end
      sweep.input_volts[sweep.count] = volts;
      foreach (v[m]) sweep.latch_input[sweep.count][m] = v[m];
      sweep.count++;
      row++;
    end
    $fclose(handle);
    if (row == 0) begin
      $display("sweep: %s has no rows", path);
      return 0;
    end
    return 1;
  endfunction

  function automatic bit is_blank(input string line);
    foreach (line[i]) if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r") return 0;
    return 1;
  endfunction

  // Read a comma-separated list of files into one sweep
  function automatic bit read_sweeps(input string paths, ref sweep_t sweep);
    int start;
    sweep.count = 0;
    start = 0;
    for (int i = 0; i <= paths.len(); i++)
      if (i == paths.len() || paths[i] == ",") begin
        if (i == start) begin
          $display("sweep: empty name in '%s'", paths);
          return 0;
        end
        if (!append_sweep(paths.substr(start, i - 1), sweep)) return 0;
        start = i + 1;
      end
    return 1;
  endfunction

  // Zero crossing of edge k between rows i - 1 and i, each latch input less its
  // shift (the latch offsets, or zero). Fine latch k mod 16 sets edge k, so its own
  // crossing is taken when it flips there, because at half-LSB rows two edges can
  // share a row. Otherwise the mean of the fine ones that flip, or of the coarse
  // ones where no fine input does, since the coarse inputs only set the region.
  function automatic real crossing(const ref sweep_t sweep, input int i, input int k,
                                   input real shift [Latches]);
    real sum, lower, upper;
    int count;
    lower = sweep.latch_input[i - 1][k % FineLatches] - shift[k % FineLatches];
    upper = sweep.latch_input[i][k % FineLatches] - shift[k % FineLatches];
    if ((lower > 0.0) != (upper > 0.0))
      return sweep.input_volts[i - 1] + (sweep.input_volts[i] - sweep.input_volts[i - 1]) * lower / (lower - upper);
    sum = 0;
    count = 0;
    for (int pass = 0; pass < 2 && count == 0; pass++)
      for (int m = pass == 0 ? 0 : FineLatches; m < (pass == 0 ? FineLatches : Latches); m++) begin
        lower = sweep.latch_input[i - 1][m] - shift[m];
        upper = sweep.latch_input[i][m] - shift[m];
        if ((lower > 0.0) != (upper > 0.0)) begin
          sum += sweep.input_volts[i - 1]
                 + (sweep.input_volts[i] - sweep.input_volts[i - 1]) * lower / (lower - upper);
          count++;
        end
      end
    return count > 0 ? sum / count : 0.5 * (sweep.input_volts[i] + sweep.input_volts[i - 1]);
  endfunction

endpackage
