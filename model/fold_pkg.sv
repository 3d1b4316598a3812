// Folding front end equations

package fold_pkg;

  localparam int Folders = 4;
  localparam int FineTaps = 16;

  // Coarse thresholds: A at 32, B at 16 and 48, C at 0 and 64
  localparam real CoarseCentres [5] = '{32.0, 16.0, 48.0, 0.0, 64.0};

  // Switch one quad around its reference position
  function automatic real quad(input real p, input real centre, input real width);
    /* verilator no_inline_task */
    return $tanh((p - centre) / width);
  endfunction

  // Sum the quads of folder k, whose references start at 4k - 16
  // Folder A has seven folds from -16 to 80. Folders B to D have six and carry one quad's swing of balance.
  function automatic real folder(input real p, input int k, input real width);
    /* verilator no_inline_task */
    real sum;
    int folds;
    sum = (k == 0) ? 0.0 : 1.0;
    folds = (k == 0) ? 7 : 6;
    for (int i = 0; i < folds; i++)
      sum += ((i % 2 == 1) ? 1.0 : -1.0) * quad(p, real'(4 * k - 16 + 16 * i), width);
    return sum;
  endfunction

  // Interpolate fine signal m between folders k and k + 1; the ring closes inverted onto folder A
  function automatic real interpolate(input real here, input real next, input int m);
    /* verilator no_inline_task */
    int j;
    j = m % 4;
    return ((4 - j) * here + j * next) / 4.0;
  endfunction

  function automatic real signal(input real p, input int m, input real width);
    /* verilator no_inline_task */
    int k;
    k = m / 4;
    return interpolate(folder(p, k, width), (k == 3) ? -folder(p, 0, width) : folder(p, k + 1, width), m);
  endfunction

  // Coarse signals A, B and C from quads at the given centres; each is positive inside its region
  function automatic real coarse(input real p, input int n, input real centre [5], input real width);
    /* verilator no_inline_task */
    case (n)
      0: return quad(p, centre[0], width);
      1: return quad(p, centre[1], width) - quad(p, centre[2], width) - 1.0;
      default: return quad(p, centre[3], width) - quad(p, centre[4], width) - 1.0;
    endcase
  endfunction

  // Nominal place of crossing i of fine signal m, from m - 16 upwards in 16 LSB steps
  function automatic real nominal_crossing(input int m, input int i);
    /* verilator no_inline_task */
    return real'(m - 16 + 16 * i);
  endfunction

endpackage
