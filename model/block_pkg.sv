// Block-run results that set the model

package block_pkg;

  localparam int Codes = 16;
  localparam int LadderTaps = 25;
  localparam int Taps = 16;
  localparam int MaxCoreRows = 400;
  localparam int MaxSlewRows = 14000;

  typedef struct {
    real ladder [Codes][LadderTaps];
    int core_rows;
    real core_input [MaxCoreRows];
    real core_signal [MaxCoreRows][Taps];
    real fold_gain [Taps];
    real fold_delay_ps [Taps];
    real fold_loss_db [Taps];
    real preamp_gain [Taps];
    real preamp_delay_ps [Taps];
    real input_delay_ps;
    real input_gain;
    real latch_offset [Taps];
    real aperture_ps;
    int core_code;
    int slew_code;
    int slew_rows;
    real slew_time [MaxSlewRows];
    real slew_source [MaxSlewRows];
    real slew_fine [MaxSlewRows][Taps];
    real slew_coarse [MaxSlewRows][3];
  } blocks_t;

  // Read the block runs of one folder, the static ones alone where the model only ramps slowly;
  // returns 0 on a missing, short or garbled file
  function automatic bit read_blocks(input string folder, input bit static_only, output blocks_t blocks);
    /* verilator no_inline_task */
    if (!(read_ladder({folder, "/ladder.dat"}, blocks) &&
          read_value({folder, "/input.dat"}, "input_gain", 0.5, 1.0, blocks.input_gain) &&
          read_core({folder, "/core.dat"}, blocks) && read_code({folder, "/core_code.dat"}, blocks.core_code)))
      return 0;
    if (static_only) return 1;
    return read_pole({folder, "/pole.dat"}, blocks) && read_latch({folder, "/latch_offsets.dat"}, blocks) &&
           read_value({folder, "/aperture.dat"}, "aperture_ps", 1.0, 1000.0, blocks.aperture_ps) &&
           read_slew({folder, "/slew_code.dat"}, {folder, "/slew.dat"}, blocks);
  endfunction

  // Front end at full slope: its trim code (a header, then code and its value), then the record (a header,
  // then time, source, the 16 fine and 3 coarse latch inputs on each row)
  function automatic bit read_slew(input string code_path, input string path, ref blocks_t blocks);
    /* verilator no_inline_task */
    int handle, fields;
    string line;
    real t, source, c0, c1, c2;
    real s [Taps];

    if (!read_code(code_path, blocks.slew_code)) return 0;
    if (!open_past_header(path, handle)) return 0;
    blocks.slew_rows = 0;
    while ($fgets(line, handle) != 0) begin
      if (blank(line)) continue;
      fields = $sscanf(line, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f", t, source, s[0],
                       s[1], s[2], s[3], s[4], s[5], s[6], s[7], s[8], s[9], s[10], s[11], s[12], s[13], s[14],
                       s[15], c0, c1, c2);
      if (fields != 21 || blocks.slew_rows >= MaxSlewRows ||
          (blocks.slew_rows > 0 && !(t > blocks.slew_time[blocks.slew_rows - 1]))) begin
        $display("blocks: %s row %0d is garbled, out of order or one too many", path, blocks.slew_rows);
        $fclose(handle);
        return 0;
      end
      blocks.slew_time[blocks.slew_rows] = t;
      blocks.slew_source[blocks.slew_rows] = source;
      foreach (s[m]) blocks.slew_fine[blocks.slew_rows][m] = s[m];
      blocks.slew_coarse[blocks.slew_rows][0] = c0;
      blocks.slew_coarse[blocks.slew_rows][1] = c1;
      blocks.slew_coarse[blocks.slew_rows][2] = c2;
      blocks.slew_rows++;
    end
    $fclose(handle);
    if (blocks.slew_rows < 1000) begin
      $display("blocks: %s has only %0d rows", path, blocks.slew_rows);
      return 0;
    end
    return 1;
  endfunction

  // Ladder taps: a header, then a code and its 25 taps on each row
  function automatic bit read_ladder(input string path, ref blocks_t blocks);
    /* verilator no_inline_task */
    int handle, code, fields;
    string line;
    real taps [LadderTaps];
    bit seen [Codes];

    if (!open_past_header(path, handle)) return 0;
    foreach (seen[c]) seen[c] = 0;
    while ($fgets(line, handle) != 0) begin
      if (blank(line)) continue;
      fields = $sscanf(line, "%d %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f",
                       code, taps[0], taps[1], taps[2], taps[3], taps[4], taps[5], taps[6], taps[7], taps[8],
                       taps[9], taps[10], taps[11], taps[12], taps[13], taps[14], taps[15], taps[16], taps[17],
                       taps[18], taps[19], taps[20], taps[21], taps[22], taps[23], taps[24]);
      if (fields != 26 || code < 0 || code >= Codes) begin
        $display("blocks: %s has a garbled row: %s", path, line);
        $fclose(handle);
        return 0;
      end
      if (!(taps[20] > taps[4])) begin
        $display("blocks: %s code %0d has tap 20 at or below tap 4", path, code);
        $fclose(handle);
        return 0;
      end
      foreach (taps[i]) blocks.ladder[code][i] = taps[i];
      seen[code] = 1;
    end
    $fclose(handle);
    foreach (seen[c])
      if (!seen[c]) begin
        $display("blocks: %s has no code %0d", path, c);
        return 0;
      end
    return 1;
  endfunction

  // One named value of a block run: a header, then the name and a value from low to high
  function automatic bit read_value(input string path, input string expected, input real low, input real high,
                                    output real value);
    /* verilator no_inline_task */
    int handle, fields;
    string line, name;

    value = 0.0;
    if (!open_past_header(path, handle)) return 0;
    fields = 0;
    if ($fgets(line, handle) != 0) fields = $sscanf(line, "%s %f", name, value);
    $fclose(handle);
    if (fields != 2 || name != expected || !(value >= low && value <= high)) begin
      $display("blocks: %s holds no %s from %g to %g", path, expected, low, high);
      return 0;
    end
    return 1;
  endfunction

  // Trim code of a block run
  function automatic bit read_code(input string path, output int code);
    /* verilator no_inline_task */
    real value;
    code = -1;
    if (!read_value(path, "code", 0.0, Codes - 1, value) || value != $floor(value)) return 0;
    code = int'(value);
    return 1;
  endfunction

  // Fine core DC transfer on the taps of one code: a header, then time, input and the 16 taps on each row
  function automatic bit read_core(input string path, ref blocks_t blocks);
    /* verilator no_inline_task */
    int handle, fields;
    string line;
    real t, volts;
    real s [Taps];

    if (!open_past_header(path, handle)) return 0;
    blocks.core_rows = 0;
    while ($fgets(line, handle) != 0) begin
      if (blank(line)) continue;
      fields = $sscanf(line, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f", t, volts, s[0], s[1], s[2],
                       s[3], s[4], s[5], s[6], s[7], s[8], s[9], s[10], s[11], s[12], s[13], s[14], s[15]);
      if (fields != 18) begin
        $display("blocks: %s row %0d has %0d fields, not 18", path, blocks.core_rows, fields);
        $fclose(handle);
        return 0;
      end
      if (blocks.core_rows >= MaxCoreRows) begin
        $display("blocks: %s has over %0d rows", path, MaxCoreRows);
        $fclose(handle);
        return 0;
      end
      if (blocks.core_rows > 0 && !(volts > blocks.core_input[blocks.core_rows - 1])) begin
        $display("blocks: %s input does not rise at row %0d", path, blocks.core_rows);
        $fclose(handle);
        return 0;
      end
      blocks.core_input[blocks.core_rows] = volts;
      foreach (s[m]) blocks.core_signal[blocks.core_rows][m] = s[m];
      blocks.core_rows++;
    end
    $fclose(handle);
    if (blocks.core_rows < 100) begin
      $display("blocks: %s has only %0d rows", path, blocks.core_rows);
      return 0;
    end
    return 1;
  endfunction

  // Tap bandwidths: a header, then a name and a value on each row
  function automatic bit read_pole(input string path, ref blocks_t blocks);
    /* verilator no_inline_task */
    int handle, fields, tap, found;
    string line, name, stem;
    real value;

    if (!open_past_header(path, handle)) return 0;
    found = 0;
    blocks.input_delay_ps = -1.0;
    while ($fgets(line, handle) != 0) begin
      if (blank(line)) continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2) begin
        $display("blocks: %s has a garbled row: %s", path, line);
        $fclose(handle);
        return 0;
      end
      if (name == "input_delay_ps") blocks.input_delay_ps = value;
      else if (name == "preamp_common_v") ;
      else if (split_tap(name, stem, tap)) begin
        case (stem)
          "fold_gain": blocks.fold_gain[tap] = value;
          "fold_delay_ps": blocks.fold_delay_ps[tap] = value;
          "fold_loss_db_1ghz": blocks.fold_loss_db[tap] = value;
          "preamp_gain": blocks.preamp_gain[tap] = value;
          "preamp_delay_ps": blocks.preamp_delay_ps[tap] = value;
          default: begin
            $display("blocks: %s has an unknown name %s", path, name);
            $fclose(handle);
            return 0;
          end
        endcase
        found++;
      end else begin
        $display("blocks: %s has an unknown name %s", path, name);
        $fclose(handle);
        return 0;
      end
    end
    $fclose(handle);
    if (found != 5 * Taps || blocks.input_delay_ps < 0.0) begin
      $display("blocks: %s has %0d tap values, not %0d, or no input delay", path, found, 5 * Taps);
      return 0;
    end
    return 1;
  endfunction

  // Latch offsets: a header, then a latch and its offset on each row; the fine latches are 0 to 15
  function automatic bit read_latch(input string path, ref blocks_t blocks);
    /* verilator no_inline_task */
    int handle, fields, latch, found;
    string line;
    real value;

    if (!open_past_header(path, handle)) return 0;
    found = 0;
    while ($fgets(line, handle) != 0) begin
      if (blank(line)) continue;
      fields = $sscanf(line, "%d %f", latch, value);
      if (fields != 2) begin
        $display("blocks: %s has a garbled row: %s", path, line);
        $fclose(handle);
        return 0;
      end
      if (latch >= 0 && latch < Taps) begin
        blocks.latch_offset[latch] = value;
        found++;
      end
    end
    $fclose(handle);
    if (found != Taps) begin
      $display("blocks: %s has %0d fine latch offsets, not %0d", path, found, Taps);
      return 0;
    end
    return 1;
  endfunction

  function automatic bit open_past_header(input string path, output int handle);
    /* verilator no_inline_task */
    string line;
    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("blocks: cannot open %s", path);
      return 0;
    end
    if ($fgets(line, handle) == 0) begin
      $display("blocks: %s is empty", path);
      $fclose(handle);
      return 0;
    end
    return 1;
  endfunction

  function automatic bit blank(input string line);
    /* verilator no_inline_task */
    foreach (line[i])
      if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r") return 0;
    return 1;
  endfunction

  // Split a name such as fold_gain12 into its stem and tap
  function automatic bit split_tap(input string name, output string stem, output int tap);
    /* verilator no_inline_task */
    int digits;
    digits = 0;
    while (digits < name.len() && name[name.len() - 1 - digits] >= "0" && name[name.len() - 1 - digits] <= "9")
      digits++;
    if (digits == 0 || digits == name.len()) return 0;
    stem = name.substr(0, name.len() - digits - 1);
    tap = name.substr(name.len() - digits, name.len() - 1).atoi();
    return tap >= 0 && tap < Taps;
  endfunction

endpackage
