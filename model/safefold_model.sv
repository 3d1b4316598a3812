// safefold-adc real-number model

module safefold_model (
  input  real        vinp,
  input  real        vinn,
  input  logic [3:0] trim,
  input  logic       clk,
  input  logic       rst_n,
  output logic [5:0] code,
  output logic       ovf,
  output logic       unf
);
  timeunit 1ps;
  timeprecision 100fs;

  import fold_pkg::*;
  import block_pkg::*;

  localparam real Step = 2.5;
  localparam real Pi = 3.14159265358979;
  localparam real Probe = 2.0 * Pi * 100e6;
  localparam int Crossings = 7;
  localparam real TableStart = -24.0;
  localparam int TablePerLsb = 16;
  localparam int TableRows = 112 * TablePerLsb + 1;
  localparam int FoldPoles = 3;
  // Crossings of the front end's transient block run before this time are left out while it settles.
  localparam real SettlePs = 5500.0;
  localparam int MaxKnots = 16;

  blocks_t blocks;
  string folder_path;
  real core_position [MaxCoreRows];

  // front end parameters
  real width;
  real folder_gain [Folders];
  real measured [FineTaps][Crossings];
  bit measured_valid [FineTaps][Crossings];
  real warp_at [FineTaps][Crossings];
  real warp_by [FineTaps][Crossings];
  int warp_knots [FineTaps];
  real fold_table [FineTaps][TableRows];
  real coarse_centre [5];
  real fold_tau [FineTaps];
  real coarse_tau, preamp_tau, input_tau;
  real fold_decay [FineTaps];
  real coarse_decay, preamp_decay, input_decay;
  // Channels 0 to 15 are the fine taps, 16 to 18 the coarse comparators A, B and C.
  localparam int Channels = FineTaps + 3;
  int delay_knots [Channels][2];
  real delay_at [Channels][2][MaxKnots];
  real delay_by [Channels][2][MaxKnots];

  // state
  real input_state, position, previous_position, position_rate;
  real calibration_source;
  bit calibrating = 0;
  bit static_only;
  real steepest;
  real fold_state [FineTaps][FoldPoles];
  real latch_input [FineTaps];
  real coarse_state [3][FoldPoles];
  real coarse_input [3];
  logic [15:0] fine_bits;
  logic [2:0] coarse_bits;
  bit ready = 0;

  encoder digital (.clk(~clk), .rst_n(rst_n), .fine(fine_bits), .coarse(coarse_bits), .code(code), .ovf(ovf),
                   .unf(unf));

  // Set every parameter from the block runs
  initial begin
    if (!$value$plusargs("blocks=%s", folder_path)) begin
      $display("model: needs +blocks=FOLDER of block runs");
      $fatal(1);
    end
    static_only = $test$plusargs("static");
    if (!read_blocks(folder_path, static_only, blocks)) $fatal(1);
    for (int r = 0; r < blocks.core_rows; r++) core_position[r] = ladder_position(blocks.core_input[r], blocks.core_code);
    find_crossings();
    fit_folders();
    place_warps();
    fill_tables();
    foreach (coarse_centre[n]) coarse_centre[n] = CoarseCentres[n];
    foreach (delay_knots[m, direction]) delay_knots[m][direction] = 0;

    // A slow ramp follows the static transfer; every other use takes the bandwidths, offsets and
    // sampling instant, and calibrates the crossing delays
    if (static_only) hold_static();
    else begin
      set_bandwidths();
      calibrate_delays();
    end
    fine_bits = '0;
    coarse_bits = '0;
    clear_state();
    ready = 1;
  end

  // Advance the analog path in fixed steps
  initial begin
    wait (ready);
    forever begin
      #(Step);
      advance();
    end
  end

  // Decide every latch at its sampling instant after the rising clock
  always @(posedge clk) begin
    #(blocks.aperture_ps);
    for (int m = 0; m < FineTaps; m++) fine_bits[m] <= latch_input[m] - blocks.latch_offset[m] > 0.0;
    coarse_bits <= {coarse_input[0] > 0.0, coarse_input[1] > 0.0, coarse_input[2] > 0.0};
  end

  // One step: the input network, the ladder position, each tap's poles and its preamp
  // Each tap's fold is taken at its input position moved back by its crossing delay.
  function automatic void advance();
    real fold, stage;
    input_state += (blocks.input_gain * (calibrating ? calibration_source : vinp - vinn) - input_state) *
                   input_decay;
    position = ladder_position(input_state, calibrating ? blocks.slew_code : int'(trim));
    position_rate = (position - previous_position) / Step;
    previous_position = position;
    for (int m = 0; m < FineTaps; m++) begin
      fold = fold_at(m, position - crossing_delay(m, position, position_rate) * position_rate);
      for (int pole = 0; pole < FoldPoles; pole++) begin
        fold_state[m][pole] += (fold - fold_state[m][pole]) * fold_decay[m];
        fold = fold_state[m][pole];
      end
      latch_input[m] += (blocks.preamp_gain[m] * fold - latch_input[m]) * preamp_decay;
    end
    for (int n = 0; n < 3; n++) begin
      stage = coarse(position - crossing_delay(FineTaps + n, position, position_rate) * position_rate, n,
                     coarse_centre, width);
      for (int pole = 0; pole < FoldPoles; pole++) begin
        coarse_state[n][pole] += (stage - coarse_state[n][pole]) * coarse_decay;
        stage = coarse_state[n][pole];
      end
      coarse_input[n] += (stage - coarse_input[n]) * preamp_decay;
    end
  endfunction

  function automatic void clear_state();
    input_state = 0.0;
    position = 0.0;
    previous_position = 0.0;
    position_rate = 0.0;
    foreach (fold_state[m, pole]) fold_state[m][pole] = 0.0;
    foreach (coarse_state[n, pole]) coarse_state[n][pole] = 0.0;
    foreach (latch_input[m]) latch_input[m] = 0.0;
    foreach (coarse_input[n]) coarse_input[n] = 0.0;
  endfunction

  // Extra delay of channel m at position p, straight between its calibrated crossings of the same direction
  function automatic real crossing_delay(input int m, input real p, input real rate);
    int direction, last;
    direction = rate >= 0.0 ? 1 : 0;
    last = delay_knots[m][direction] - 1;
    if (last < 0) return 0.0;
    if (p <= delay_at[m][direction][0]) return delay_by[m][direction][0];
    if (p >= delay_at[m][direction][last]) return delay_by[m][direction][last];
    for (int n = 1; n <= last; n++)
      if (p < delay_at[m][direction][n])
        return delay_by[m][direction][n - 1] + (delay_by[m][direction][n] - delay_by[m][direction][n - 1]) *
               (p - delay_at[m][direction][n - 1]) / (delay_at[m][direction][n] - delay_at[m][direction][n - 1]);
    return delay_by[m][direction][last];
  endfunction

  // Run the model on the front end's block stimulus, and give each channel's crossing the delay by which
  // the transistors' crossing came later than the model's
  function automatic void calibrate_delays();
    real model_time [Channels][MaxKnots];
    real model_place [Channels][MaxKnots];
    bit model_rising [Channels][MaxKnots];
    int model_count [Channels];
    real last_input [Channels];
    real now, value, low, high, previous_source;
    int row, used;
    foreach (model_count[c]) model_count[c] = 0;
    steepest = 0.0;
    foreach (last_input[c]) last_input[c] = 0.0;
    clear_state();
    calibrating = 1;
    row = 0;
    now = 0.0;
    while (now < blocks.slew_time[blocks.slew_rows - 1] * 1e12) begin
      while (row < blocks.slew_rows - 2 && blocks.slew_time[row + 1] * 1e12 <= now) row++;
      calibration_source = blocks.slew_source[row] + (blocks.slew_source[row + 1] - blocks.slew_source[row]) *
                           (now - blocks.slew_time[row] * 1e12) /
                           ((blocks.slew_time[row + 1] - blocks.slew_time[row]) * 1e12);
      advance();
      for (int c = 0; c < Channels; c++) begin
        value = c < FineTaps ? latch_input[c] : coarse_input[c - FineTaps];
        if (now > SettlePs && (last_input[c] > 0.0) != (value > 0.0) && model_count[c] < MaxKnots) begin
          model_time[c][model_count[c]] = now - Step * value / (value - last_input[c]);
          // the crossing belongs to the position that the source held one chain delay before
          model_place[c][model_count[c]] = position - position_rate * (FoldPoles * (c < FineTaps ? fold_tau[c] :
                                           coarse_tau) + preamp_tau);
          model_rising[c][model_count[c]] = calibration_source >= previous_source;
          model_count[c]++;
        end
        last_input[c] = value;
      end
      previous_source = calibration_source;
      now += Step;
    end
    calibrating = 0;

    // match each transistor crossing to the model's nearest one of the same channel and direction, where the
    // source moves at more than a quarter of its fastest rate, so that no crossing near a peak is taken for another
    steepest = 0.0;
    for (int r = 1; r < blocks.slew_rows; r++)
      if (source_rate(r) > steepest) steepest = source_rate(r);
    used = 0;
    low = 1e9;
    high = -1e9;
    for (int c = 0; c < Channels; c++)
      for (int r = 1; r < blocks.slew_rows; r++)
        match_crossing(c, r, model_time[c], model_place[c], model_rising[c], model_count[c], used, low, high);
    if (used < FineTaps * 4) begin
      $display("model: only %0d crossings of the front end's block run matched the model's", used);
      $fatal(1);
    end
    $display("model: %0d crossing delays calibrated on the front end at full slope, %.1f to %.1f ps", used, low,
             high);
  endfunction

  function automatic real source_rate(input int r);
    real rate;
    rate = (blocks.slew_source[r] - blocks.slew_source[r - 1]) / (blocks.slew_time[r] - blocks.slew_time[r - 1]);
    return rate < 0.0 ? -rate : rate;
  endfunction

  // Transistor latch input of channel c at row r of the front end's block run
  function automatic real slew_input(input int c, input int r);
    // the block run writes the coarse latch inputs as C, B and A
    return c < FineTaps ? blocks.slew_fine[r][c] : blocks.slew_coarse[r][2 - (c - FineTaps)];
  endfunction

  function automatic void match_crossing(input int c, input int r, input real model_time [MaxKnots],
                                         input real model_place [MaxKnots], input bit model_rising [MaxKnots],
                                         input int model_count, inout int used, inout real low, inout real high);
    real a, b, crossing, gap, best, delay;
    int found, direction, k;
    a = slew_input(c, r - 1);
    b = slew_input(c, r);
    if (blocks.slew_time[r] * 1e12 <= SettlePs || (a > 0.0) == (b > 0.0) || source_rate(r) < steepest / 4.0)
      return;
    crossing = (blocks.slew_time[r - 1] + (blocks.slew_time[r] - blocks.slew_time[r - 1]) * a / (a - b)) * 1e12;
    direction = blocks.slew_source[r] >= blocks.slew_source[r - 1] ? 1 : 0;
    found = -1;
    best = 250.0;
    for (int n = 0; n < model_count; n++) begin
      gap = crossing - model_time[n];
      if (model_rising[n] == direction[0] && (gap < 0.0 ? -gap : gap) < best) begin
        best = gap < 0.0 ? -gap : gap;
        found = n;
      end
    end
    k = delay_knots[c][direction];
    if (found < 0 || k >= MaxKnots) return;
    delay = crossing - model_time[found];

    // keep the knots in order of position
    while (k > 0 && delay_at[c][direction][k - 1] > model_place[found]) begin
      delay_at[c][direction][k] = delay_at[c][direction][k - 1];
      delay_by[c][direction][k] = delay_by[c][direction][k - 1];
      k--;
    end
    delay_at[c][direction][k] = model_place[found];
    delay_by[c][direction][k] = delay;
    delay_knots[c][direction]++;
    used++;
    if (delay < low) low = delay;
    if (delay > high) high = delay;
  endfunction

  // Position in LSB of a differential input on the ladder of one trim code
  // Taps 4 and 20 set the ends of full scale, p = 0 and 64. The fine core's block run sits on
  // the real taps, so that every tap between them reaches the model through its crossings.
  function automatic real ladder_position(input real volts, input int trim_code);
    return 32.0 + 64.0 * volts / (2.0 * (blocks.ladder[trim_code][20] - blocks.ladder[trim_code][4]));
  endfunction

  // Static fold of tap m at position p, from its table
  function automatic real fold_at(input int m, input real p);
    real index, fraction;
    int row;
    index = (p - TableStart) * TablePerLsb;
    if (index <= 0.0) return fold_table[m][0];
    if (index >= TableRows - 1) return fold_table[m][TableRows - 1];
    row = int'($floor(index));
    fraction = index - row;
    return fold_table[m][row] + fraction * (fold_table[m][row + 1] - fold_table[m][row]);
  endfunction

  // Fold of tap m from the folder equations, before its crossings are moved onto the measured ones
  function automatic real equation(input int m, input real p);
    int k;
    real here, next;
    k = m / 4;
    here = folder_gain[k] * folder(p, k, width);
    next = (k == 3) ? -folder_gain[0] * folder(p, 0, width) : folder_gain[k + 1] * folder(p, k + 1, width);
    return interpolate(here, next, m);
  endfunction

  // Find each tap's crossings in the fine core's DC transfer, within 8 LSB of their nominal places
  function automatic void find_crossings();
    real centre, a, b, pa, pb;
    int count;
    for (int m = 0; m < FineTaps; m++)
      for (int i = 0; i < Crossings; i++) begin
        centre = nominal_crossing(m, i);
        count = 0;
        measured_valid[m][i] = 0;
        if (centre - 8.0 < core_position[0] || centre + 8.0 > core_position[blocks.core_rows - 1])
          continue;
        for (int r = 1; r < blocks.core_rows; r++) begin
          pa = core_position[r - 1];
          pb = core_position[r];
          if (pa < centre - 8.0 || pb > centre + 8.0) continue;
          a = blocks.core_signal[r - 1][m];
          b = blocks.core_signal[r][m];
          if ((a > 0.0) != (b > 0.0)) begin
            count++;
            measured[m][i] = pa + (pb - pa) * a / (a - b);
            if ((b > a) != (equation_sign(m, i) > 0)) begin
              $display("model: tap %0d crosses the wrong way near p = %.1f", m, centre);
              $fatal(1);
            end
          end
        end
        measured_valid[m][i] = count == 1;
      end
  endfunction

  // Sign of the slope of tap m at its crossing i: rising at m + 32j, falling at m + 16 + 32j
  function automatic int equation_sign(input int m, input int i);
    return (i % 2 == 1) ? 1 : -1;
  endfunction

  // Fit one quad width to the fold's peak over its slope, then each folder's gain to its slope
  function automatic void fit_folders();
    real ratio, low, high, slope [Folders], peak [Folders];
    for (int k = 0; k < Folders; k++) measure_fold(k, slope[k], peak[k]);
    ratio = 0.0;
    for (int k = 0; k < Folders; k++) ratio += peak[k] / slope[k] / Folders;
    low = 0.5;
    high = 64.0;
    if (equation_ratio(high) < ratio) begin
      $display("model: fold peak over slope %.2f LSB is beyond the quads' reach", ratio);
      $fatal(1);
    end
    repeat (50) begin
      width = (low + high) / 2.0;
      if (equation_ratio(width) < ratio) low = width;
      else high = width;
    end
    for (int k = 0; k < Folders; k++) begin
      folder_gain[k] = slope[k] / equation_slope(k, width);
      $display("model: folder %0d slope %.2f mV/LSB, peak %.1f mV, gain %.2f mV", k, 1e3 * slope[k], 1e3 * peak[k],
               1e3 * folder_gain[k]);
    end
    $display("model: quad width %.2f LSB", width);
  endfunction

  // Slope at the middle rising crossing and peak of folder k's output tap, near p = 32 + 4k
  function automatic void measure_fold(input int k, output real slope, output real peak);
    int m;
    real low, high;
    m = 4 * k;
    slope = 0.0;
    peak = 0.0;
    if (!measured_valid[m][3]) begin
      $display("model: folder %0d has no single crossing within 8 LSB of p = %0d", k, 32 + m);
      $fatal(1);
    end
    low = measured[m][3];
    high = measured_valid[m][4] ? measured[m][4] : low + 16.0;
    for (int r = 1; r < blocks.core_rows; r++) begin
      if (core_position[r - 1] <= low && core_position[r] > low)
        slope = (blocks.core_signal[r][m] - blocks.core_signal[r - 1][m]) / (core_position[r] - core_position[r - 1]);
      if (core_position[r] > low && core_position[r] < high && blocks.core_signal[r][m] > peak)
        peak = blocks.core_signal[r][m];
    end
    if (!(slope > 0.0) || !(peak > 0.0)) begin
      $display("model: folder %0d does not rise through p = %.2f into a fold", k, low);
      $fatal(1);
    end
  endfunction

  function automatic real equation_slope(input int k, input real w);
    real centre;
    centre = 32.0 + 4 * k;
    return (folder(centre + 0.01, k, w) - folder(centre - 0.01, k, w)) / 0.02;
  endfunction

  function automatic real equation_ratio(input real w);
    real ratio, peak;
    ratio = 0.0;
    for (int k = 0; k < Folders; k++) begin
      peak = 0.0;
      for (int s = 1; s < 64; s++)
        if (folder(32.0 + 4 * k + s / 4.0, k, w) > peak) peak = folder(32.0 + 4 * k + s / 4.0, k, w);
      ratio += peak / equation_slope(k, w) / Folders;
    end
    return ratio;
  endfunction

  // Move each crossing of the equations onto the measured one
  function automatic void place_warps();
    real own, low, high;
    for (int m = 0; m < FineTaps; m++) begin
      warp_knots[m] = 0;
      for (int i = 0; i < Crossings; i++) begin
        if (!measured_valid[m][i]) continue;
        low = nominal_crossing(m, i) - 8.0;
        high = nominal_crossing(m, i) + 8.0;
        if ((equation(m, low) > 0.0) == (equation(m, high) > 0.0)) continue;
        repeat (40) begin
          own = (low + high) / 2.0;
          if ((equation(m, own) > 0.0) == (equation(m, low) > 0.0)) low = own;
          else high = own;
        end
        warp_at[m][warp_knots[m]] = measured[m][i];
        warp_by[m][warp_knots[m]] = measured[m][i] - own;
        warp_knots[m]++;
      end
      if (warp_knots[m] < 2) begin
        $display("model: tap %0d has only %0d crossings to place", m, warp_knots[m]);
        $fatal(1);
      end
    end
  endfunction

  // Shift of tap m at position p, straight between knots and held beyond them
  function automatic real warp(input int m, input real p);
    int last;
    last = warp_knots[m] - 1;
    if (p <= warp_at[m][0]) return warp_by[m][0];
    if (p >= warp_at[m][last]) return warp_by[m][last];
    for (int n = 1; n <= last; n++)
      if (p < warp_at[m][n])
        return warp_by[m][n - 1] + (warp_by[m][n] - warp_by[m][n - 1]) * (p - warp_at[m][n - 1]) /
               (warp_at[m][n] - warp_at[m][n - 1]);
    return warp_by[m][last];
  endfunction

  function automatic void fill_tables();
    real p;
    for (int m = 0; m < FineTaps; m++)
      for (int r = 0; r < TableRows; r++) begin
        p = TableStart + real'(r) / TablePerLsb;
        fold_table[m][r] = equation(m, p - warp(m, p));
      end
  endfunction

  // Follow the static transfer at once, with each latch deciding on the sign of its tap
  // A latch offset of 0.25 mV moves a DC edge by under 0.01 LSB, so the static model leaves it out.
  function automatic void hold_static();
    foreach (fold_decay[m]) fold_decay[m] = 1.0;
    foreach (fold_tau[m]) fold_tau[m] = 0.0;
    coarse_tau = 0.0;
    preamp_tau = 0.0;
    coarse_decay = 1.0;
    preamp_decay = 1.0;
    input_decay = 1.0;
    foreach (blocks.preamp_gain[m]) blocks.preamp_gain[m] = 1.0;
    foreach (blocks.latch_offset[m]) blocks.latch_offset[m] = 0.0;
    blocks.aperture_ps = 0.0;
    $display("model: static, without bandwidths, latch offsets or sampling instant");
  endfunction

  // Three equal poles for each tap, from its phase delay at 100 MHz, and one each for the input and preamp
  function automatic void set_bandwidths();
    real mean;
    mean = 0.0;
    for (int m = 0; m < FineTaps; m++) begin
      fold_tau[m] = $tan(Probe * blocks.fold_delay_ps[m] * 1e-12 / FoldPoles) / Probe * 1e12;
      fold_decay[m] = 1.0 - $exp(-Step / fold_tau[m]);
      mean += fold_tau[m] / FineTaps;
    end
    coarse_tau = mean;
    coarse_decay = 1.0 - $exp(-Step / coarse_tau);
    preamp_tau = $tan(Probe * blocks.preamp_delay_ps[0] * 1e-12) / Probe * 1e12;
    preamp_decay = 1.0 - $exp(-Step / preamp_tau);
    input_tau = $tan(Probe * blocks.input_delay_ps * 1e-12) / Probe * 1e12;
    input_decay = 1.0 - $exp(-Step / input_tau);
    $display("model: tap poles %.1f to %.1f ps (three each), preamp %.1f ps, input %.1f ps",
             min_of(fold_tau), max_of(fold_tau), preamp_tau, input_tau);
    $display("model: three poles give %.2f dB at 1 GHz on tap 0, the block run %.2f dB",
             -10.0 * FoldPoles * $log10(1.0 + (2.0 * Pi * 1e9 * fold_tau[0] * 1e-12) ** 2), blocks.fold_loss_db[0]);
  endfunction

  function automatic real min_of(input real values [FineTaps]);
    real low;
    low = values[0];
    foreach (values[m]) if (values[m] < low) low = values[m];
    return low;
  endfunction

  function automatic real max_of(input real values [FineTaps]);
    real high;
    high = values[0];
    foreach (values[m]) if (values[m] > high) high = values[m];
    return high;
  endfunction

endmodule
