// Full-scale trim procedure

module trim_procedure;
  import sweep_pkg::*;
  import trim_pkg::*;

  // Rows further apart than this are the gap between two windows, where no edge is interpolated.
  localparam real MaxStep = 0.02;

  sweep_t ramp;
  real no_shift [Latches];
  int level [MaxRows];
  string path;
  int best, code_read;
  ramps_t ramps;
  real target, mid;
  bit measured;

  sweep_decoder decoder ();

  initial begin
    foreach (no_shift[m]) no_shift[m] = 0.0;
    target = 1.0;
    if ($value$plusargs("target=%f", target) && !(target > 0.0)) begin
      $display("trim: target %g V is not a full scale", target);
      $fatal(1);
    end

    // a window around mid-scale gives only the mid-scale edge
    if ($value$plusargs("mid=%s", path)) begin
      mid_edge_of(path, mid);
      $display("mid_edge_v = %.6e", mid);
      $finish;
    end

    // measure every ramp the tester has taken so far
    ramps.count = 0;
    while (ramps.count < MaxRamps && ramp_argument(ramps.count, path, code_read)) begin
      if (code_read < 0 || code_read >= Codes) begin
        $display("trim: ramp %0d has code %0d, outside 0 to %0d", ramps.count, code_read, Codes - 1);
        $fatal(1);
      end
      if (ramped(ramps, code_read)) begin
        $display("trim: code %0d was ramped twice", code_read);
        $fatal(1);
      end
      ramps.code[ramps.count] = code_read;
      measure_ramp(path, code_read, ramps.scale[ramps.count]);
      $display("full_scale_code%0d_v = %.5f", code_read, ramps.scale[ramps.count]);
      ramps.count++;
    end
    if (ramps.count == 0) begin
      $display("trim: needs +ramp0=FILES +code0=N, and more ramps as +ramp1 and +code1");
      $fatal(1);
    end

    // predict each code and pick the one nearest the target
    best = pick(ramps, target);
    measured = ramped(ramps, best);

    $display("trim: predicted full scale %.5f V at code %0d, %.2f%% from %.3f V", predict(ramps, best),
             best, 100.0 * (predict(ramps, best) / target - 1.0), target);
    $display("trim_code = %0d", best);
    $display("predicted_full_scale_v = %.5f", predict(ramps, best));
    $display("checked = %0d", measured);
    if (measured) $display("full_scale_v = %.5f", predict(ramps, best));
    else $display("ramp_code = %0d", best);
    $finish;
  end

  // The file list and code of ramp r, from +rampR and +codeR
  function automatic bit ramp_argument(input int r, output string files, output int code_value);
    bit found;
    code_value = -1;
    case (r)
      0: found = $value$plusargs("ramp0=%s", files) && $value$plusargs("code0=%d", code_value);
      1: found = $value$plusargs("ramp1=%s", files) && $value$plusargs("code1=%d", code_value);
      2: found = $value$plusargs("ramp2=%s", files) && $value$plusargs("code2=%d", code_value);
      3: found = $value$plusargs("ramp3=%s", files) && $value$plusargs("code3=%d", code_value);
      default: found = 0;
    endcase
    return found;
  endfunction

  // Full scale of one ramp: the first and last code edges, 62 LSB apart
  task automatic measure_ramp(input string files, input int code_value, output real result);
    real first_edge, last_edge;
    int first_row, last_row;
    if (!read_sweeps(files, ramp)) $fatal(1);
    decoder.decode(ramp, no_shift, level);

    // the ramp must start below the first edge and end above the last one
    if (level[0] >= 1) begin
      $display("trim: code %0d ramp starts at code %0d, above the first edge", code_value, level[0]);
      $fatal(1);
    end
    if (level[ramp.count - 1] < 63) begin
      $display("trim: code %0d ramp ends at code %0d and never reaches the last edge", code_value,
               level[ramp.count - 1]);
      $fatal(1);
    end

    // take each edge where the output first reaches it, at the interpolated crossing
    first_row = 0;
    last_row = 0;
    for (int i = 1; i < ramp.count; i++) begin
      if (first_row == 0 && level[i] >= 1 && level[i - 1] < 1) first_row = i;
      if (last_row == 0 && level[i] >= 63 && level[i - 1] < 63) last_row = i;
    end
    check_step(first_row, $sformatf("code %0d ramp", code_value));
    check_step(last_row, $sformatf("code %0d ramp", code_value));
    first_edge = crossing(ramp, first_row, 1, no_shift);
    last_edge = crossing(ramp, last_row, 63, no_shift);
    if (last_edge <= first_edge) begin
      $display("trim: code %0d ramp has its last edge below its first", code_value);
      $fatal(1);
    end
    $display("trim: code %0d ramp, %0d rows, first edge %.5f V, last edge %.5f V", code_value,
             ramp.count, first_edge, last_edge);
    result = (last_edge - first_edge) * 64.0 / 62.0;
  endtask

  // Mid-scale edge of a window that runs from below it to above it
  task automatic mid_edge_of(input string files, output real result);
    int row;
    if (!read_sweeps(files, ramp)) $fatal(1);
    decoder.decode(ramp, no_shift, level);
    if (level[0] >= 32 || level[ramp.count - 1] < 32) begin
      $display("trim: window from code %0d to code %0d misses the mid-scale edge", level[0],
               level[ramp.count - 1]);
      $fatal(1);
    end
    row = 0;
    for (int i = 1; i < ramp.count && row == 0; i++) if (level[i] >= 32 && level[i - 1] < 32) row = i;
    check_step(row, "mid-scale window");
    result = crossing(ramp, row, 32, no_shift);
  endtask

  // An edge found across the gap between two windows has no crossing to interpolate.
  function automatic void check_step(input int row, input string what);
    if (ramp.input_volts[row] - ramp.input_volts[row - 1] > MaxStep) begin
      $display("trim: %s has an edge in a gap of %.1f mV at %.4f V", what,
               1e3 * (ramp.input_volts[row] - ramp.input_volts[row - 1]), ramp.input_volts[row]);
      $fatal(1);
    end
  endfunction

endmodule
