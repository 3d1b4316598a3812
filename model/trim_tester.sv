// Full-scale trim on the model

module trim_tester;
  timeunit 1ps;
  timeprecision 100fs;
  import trim_pkg::*;

  localparam real Lsb = 1.0 / 64.0;
  // Input step for each clock while a window is ramped
  localparam real RampStep = Lsb / 32.0;
  localparam int Settle = 20;

  real vinp = 1.0, vinn = 1.0;
  logic [3:0] trim = 4'd8;
  logic clk, rst_n = 0;
  logic [5:0] code;
  logic ovf, unf;

  ramps_t ramps;
  real target, scale, predicted;
  int only, best;

  safefold_model dut (.*);

  sample_clock clock (.clk(clk));

  initial begin
    target = 1.0;
    if ($value$plusargs("target=%f", target) && !(target > 0.0)) begin
      $display("trim: target %g V is not a full scale", target);
      $fatal(1);
    end
    repeat (2) @(posedge clk);
    rst_n = 1;

    // a single code's full scale, for the supply points
    if ($value$plusargs("code=%d", only)) begin
      if (only < 0 || only >= Codes) begin
        $display("trim: code %0d is outside 0 to %0d", only, Codes - 1);
        $fatal(1);
      end
      ramp_code(only, -0.5859375, -0.375, 0.375, 0.5859375, scale);
      $display("full_scale_code%0d_v = %.5f", only, scale);
      $finish;
    end

    // ramp code 8 in windows that hold full scales from 0.78 to 1.21 V, then ramp each new pick
    ramps.count = 0;
    add_ramp(8, -0.5859375, -0.375, 0.375, 0.5859375);
    best = pick(ramps, target);
    while (!ramped(ramps, best)) begin
      if (ramps.count >= MaxRamps) begin
        $display("trim: no code confirmed after %0d ramps", ramps.count);
        $fatal(1);
      end
      predicted = predict(ramps, best);
      add_ramp(best, -31.0 * predicted / 64.0 - 3.0 * Lsb, -31.0 * predicted / 64.0 + 3.0 * Lsb,
               31.0 * predicted / 64.0 - 3.0 * Lsb, 31.0 * predicted / 64.0 + 3.0 * Lsb);
      best = pick(ramps, target);
    end

    $display("trim: model picks code %0d after %0d ramps, full scale %.5f V, %.2f%% from %.3f V", best,
             ramps.count, predict(ramps, best), 100.0 * (predict(ramps, best) / target - 1.0), target);
    $display("trim_code = %0d", best);
    $display("full_scale_v = %.5f", predict(ramps, best));
    $finish;
  end

  task automatic add_ramp(input int c, input real low_from, input real low_to, input real high_from,
                          input real high_to);
    ramps.code[ramps.count] = c;
    ramp_code(c, low_from, low_to, high_from, high_to, ramps.scale[ramps.count]);
    $display("full_scale_code%0d_v = %.5f", c, ramps.scale[ramps.count]);
    ramps.count++;
  endtask

  // Full scale of one code: the first and last code edges, 62 LSB apart
  task automatic ramp_code(input int c, input real low_from, input real low_to, input real high_from,
                           input real high_to, output real result);
    real first_edge, last_edge;
    trim = 4'(c);
    edge_in(low_from, low_to, 1, first_edge);
    edge_in(high_from, high_to, 63, last_edge);
    result = (last_edge - first_edge) * 64.0 / 62.0;
    $display("trim: model code %0d, first edge %.5f V, last edge %.5f V", c, first_edge, last_edge);
  endtask

  // Ramp a window and take the input halfway between the samples either side of an edge.
  // A code leaves the encoder two clocks after its latches decide.
  task automatic edge_in(input real from, input real to, input int step_to, output real result);
    real sampled [$];
    int level, previous;
    bit found;
    drive(from);
    repeat (Settle) @(posedge clk);
    previous = -2;
    found = 0;
    for (real volts = from; volts <= to + RampStep * 3.0; volts += RampStep) begin
      @(posedge clk);
      level = unf ? -1 : (ovf ? 64 : int'(code));
      sampled.push_back(volts);
      if (sampled.size() > 3) void'(sampled.pop_front());
      if (sampled.size() == 3 && !found && previous >= -1 && previous < step_to && level >= step_to) begin
        result = sampled[0] - RampStep / 2.0;
        found = 1;
      end
      if (sampled.size() == 3) previous = level;
      if (volts <= to) drive(volts + RampStep);
    end
    if (!found) begin
      $display("trim: no edge to code %0d from %.4f to %.4f V at code %0d", step_to, from, to, int'(trim));
      $fatal(1);
    end
  endtask

  function automatic void drive(input real volts);
    vinp = 1.0 + volts / 2.0;
    vinn = 1.0 - volts / 2.0;
  endfunction

endmodule
