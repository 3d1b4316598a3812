// Trim code prediction and pick

package trim_pkg;

  localparam int MaxRamps = 4;
  localparam int Codes = 16;
  // The ladder current is 25 fixed steps plus one step for each code.
  localparam real FixedSteps = 25.0;

  typedef struct {
    int count;
    int code [MaxRamps];
    real scale [MaxRamps];
  } ramps_t;

  // Full scale at a code: measured where the code was ramped, else from the
  // two nearest ramps by a straight line in code, or from one ramp by the
  // nominal ratio of ladder currents
  function automatic real predict(input ramps_t ramps, input int c);
    int near, next;
    near = 0;
    for (int r = 1; r < ramps.count; r++)
      if (distance(ramps.code[r], c) < distance(ramps.code[near], c)) near = r;
    if (ramps.code[near] == c) return ramps.scale[near];
    if (ramps.count == 1) return ramps.scale[0] * (FixedSteps + c) / (FixedSteps + ramps.code[0]);
    next = near == 0 ? 1 : 0;
    for (int r = 0; r < ramps.count; r++)
      if (r != near && distance(ramps.code[r], c) < distance(ramps.code[next], c)) next = r;
    return ramps.scale[near] + (ramps.scale[next] - ramps.scale[near]) * (c - ramps.code[near])
           / (ramps.code[next] - ramps.code[near]);
  endfunction

  // Code whose predicted full scale lies nearest the target
  function automatic int pick(input ramps_t ramps, input real target);
    int best;
    real error, best_error;
    best = 0;
    best_error = 1e9;
    for (int c = 0; c < Codes; c++) begin
      error = predict(ramps, c) > target ? predict(ramps, c) - target : target - predict(ramps, c);
      if (error < best_error) begin
        best_error = error;
        best = c;
      end
    end
    return best;
  endfunction

  function automatic bit ramped(input ramps_t ramps, input int c);
    for (int r = 0; r < ramps.count; r++) if (ramps.code[r] == c) return 1;
    return 0;
  endfunction

  function automatic int distance(input int a, input int b);
    return a > b ? a - b : b - a;
  endfunction

endpackage
