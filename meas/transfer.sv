// Static transfer through the encoder

module transfer;
  import sweep_pkg::*;


  string path, offsets_path, codes_path;
  int handle, status, index;
  string header, word;
  sweep_t sweep;
  int level [MaxRows];
  real offset [Latches];
  real shift [Latches];
  bit with_offsets;
  real edges [65];
  real plain_edges [65];
  bit seen [64];
  real lsb, width, dnl, inl;
  real worst_dnl, worst_inl;
  int reversals, missing, worst_dnl_code, worst_inl_code;
  real plain_dnl, plain_inl, offset_max, offset_mean, offset_sigma, moved, moved_max, moved_sum;

  sweep_decoder decoder ();

  initial begin
    if (!$value$plusargs("data=%s", path)) begin
      $display("transfer: needs +data");
      $fatal(1);
    end
    with_offsets = $value$plusargs("offsets=%s", offsets_path);

    // read the sweep: input, then 16 fine and 3 coarse latch inputs
    if (!read_sweeps(path, sweep)) $fatal(1);
    $display("transfer: %0d points from %.4f V to %.4f V", sweep.count, sweep.input_volts[0],
             sweep.input_volts[sweep.count - 1]);

    // read the latch offsets: a header, then one row of index and volts per latch
    foreach (offset[m]) offset[m] = 0.0;
    if (with_offsets) begin
      handle = $fopen(offsets_path, "r");
      if (handle == 0) begin
        $display("transfer: cannot open %s", offsets_path);
        $fatal(1);
      end
      status = $fgets(header, handle);
      for (int m = 0; m < Latches; m++) begin
        status = $fscanf(handle, " %d %f", index, offset[m]);
        if (status != 2 || index != m) begin
          $display("transfer: %s has no offset for latch %0d", offsets_path, m);
          $fatal(1);
        end
        // a bisection window that never left its end shows as a huge or non-finite value
        if (!(offset[m] > -0.1 && offset[m] < 0.1)) begin
          $display("transfer: %s gives latch %0d an offset of %g V", offsets_path, m, offset[m]);
          $fatal(1);
        end
      end
      status = $fscanf(handle, " %s", word);
      if (status == 1) begin
        $display("transfer: %s has more than %0d rows", offsets_path, Latches);
        $fatal(1);
      end
      $fclose(handle);
    end

    // judge the sweep without the latch offsets, then with them
    foreach (shift[m]) shift[m] = 0.0;
    measure();
    plain_edges = edges;
    plain_dnl = worst_dnl;
    plain_inl = worst_inl;
    if (with_offsets) begin
      shift = offset;
      measure();
    end

    $display("transfer: LSB %.3f mV, worst DNL %.3f at code %0d, worst INL %.3f at code %0d",
             lsb * 1e3, worst_dnl, worst_dnl_code, worst_inl, worst_inl_code);
    $display("transfer: underflow edge %.4f V, overflow edge %.4f V", edges[0], edges[64]);
    $display("dnl_lsb = %.4f", worst_dnl < 0 ? -worst_dnl : worst_dnl);
    $display("inl_lsb = %.4f", worst_inl < 0 ? -worst_inl : worst_inl);
    $display("missing_codes = %0d", missing);
    $display("code_reversals = %0d", reversals);
    $display("no_missing_code = %0d", missing == 0 ? 1 : 0);
    $display("full_scale_v = %.5f", lsb * 64.0);
    $display("mid_edge_v = %.6e", edges[32]);

    // write each code's lower edge, DNL and INL for the datasheet's plot
    if ($value$plusargs("codes=%s", codes_path)) begin
      handle = $fopen(codes_path, "w");
      if (handle == 0) begin
        $display("transfer: cannot write %s", codes_path);
        $fatal(1);
      end
      $fdisplay(handle, "code edge_v dnl_lsb inl_lsb");
      for (int k = 1; k <= 62; k++)
        $fdisplay(handle, "%0d %.6f %.4f %.4f", k, edges[k], seen[k] ? (edges[k + 1] - edges[k]) / lsb - 1.0 : -1.0,
                  (edges[k] - edges[1]) / lsb - (k - 1));
      $fclose(handle);
    end

    // print the latch part beside the figures
    if (with_offsets) begin
      offset_max = 0;
      offset_mean = 0;
      foreach (offset[m]) begin
        offset_mean += offset[m] / Latches;
        if ((offset[m] < 0 ? -offset[m] : offset[m]) > offset_max)
          offset_max = offset[m] < 0 ? -offset[m] : offset[m];
      end
      offset_sigma = 0;
      foreach (offset[m]) offset_sigma += (offset[m] - offset_mean) ** 2 / (Latches - 1);
      offset_sigma = $sqrt(offset_sigma);
      moved_max = 0;
      moved_sum = 0;
      for (int k = 1; k <= 63; k++) begin
        moved = edges[k] - plain_edges[k];
        moved_sum += moved * moved;
        if ((moved < 0 ? -moved : moved) > moved_max) moved_max = moved < 0 ? -moved : moved;
      end
      $display("latch_offset_max_mv = %.3f", offset_max * 1e3);
      $display("latch_offset_sigma_mv = %.3f", offset_sigma * 1e3);
      $display("latch_edge_shift_max_lsb = %.4f", moved_max / lsb);
      $display("latch_edge_shift_rms_mv = %.4f", $sqrt(moved_sum / 63.0) * 1e3);
      $display("dnl_lsb_without_latch = %.4f", plain_dnl < 0 ? -plain_dnl : plain_dnl);
      $display("inl_lsb_without_latch = %.4f", plain_inl < 0 ? -plain_inl : plain_inl);
    end
    $finish;
  end

  // Decode every row with the latch inputs less shift, then find edges, DNL and INL
  task automatic measure();
    // decide each latch and decode through the encoder
    decoder.decode(sweep, shift, level);
    if (sweep.count < 100 || level[0] != -1 || level[sweep.count - 1] != 64) begin
      $display("transfer: the sweep must run from underflow to overflow with 100 points or more");
      $fatal(1);
    end

    // count reversals and codes seen
    reversals = 0;
    foreach (seen[k]) seen[k] = 0;
    for (int i = 0; i < sweep.count; i++) begin
      if (level[i] >= 0 && level[i] <= 63) seen[level[i]] = 1;
      if (i > 0 && level[i] < level[i - 1]) reversals++;
    end

    // place edge k where the output first reaches k, at the interpolated zero
    // crossing of the fine latch inputs that flip there (the coarse ones only set
    // the region), so that the edge does not depend on the sweep step
    for (int k = 0; k <= 64; k++) begin
      edges[k] = 0;
      for (int i = 1; i < sweep.count; i++)
        if (level[i] >= k && level[i - 1] < k) begin
          edges[k] = crossing(sweep, i, k, shift);
          break;
        end
    end

    // A code narrower than the sweep step can fall between two rows. It is there
    // when its interpolated edges are in order, and missing when they are reversed.
    for (int k = 1; k <= 62; k++)
      if (!seen[k] && edges[k + 1] > edges[k]) seen[k] = 1;
    missing = 0;
    foreach (seen[k]) if (!seen[k]) missing++;

    // end-point DNL and INL over codes 1 to 62
    lsb = (edges[63] - edges[1]) / 62.0;
    if (lsb <= 0.0) begin
      $display("transfer: edges 1 and 63 are out of order");
      $fatal(1);
    end
    worst_dnl = 0; worst_inl = 0; worst_dnl_code = 0; worst_inl_code = 0;
    for (int k = 1; k <= 62; k++) begin
      width = edges[k + 1] - edges[k];
      dnl = seen[k] ? width / lsb - 1.0 : -1.0;
      if ((dnl < 0 ? -dnl : dnl) > (worst_dnl < 0 ? -worst_dnl : worst_dnl)) begin
        worst_dnl = dnl;
        worst_dnl_code = k;
      end
    end
    for (int k = 1; k <= 63; k++) begin
      inl = (edges[k] - edges[1]) / lsb - (k - 1);
      if ((inl < 0 ? -inl : inl) > (worst_inl < 0 ? -worst_inl : worst_inl)) begin
        worst_inl = inl;
        worst_inl_code = k;
      end
    end
  endtask

endmodule
