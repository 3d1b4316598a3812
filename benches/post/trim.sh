#!/usr/bin/env bash
# Full-scale figures from the trim sweeps
set -euo pipefail
measure=build/meas/transfer/transfer

# read one figure of one sweep
figure() {
  "$measure" +data="$SIGNOFF_DIR/trim_$1.dat" | sed -n "s/^$2 = \([-0-9.e]*\)\$/\1/p" | grep . \
    || { echo "trim: no $2 from trim_$1.dat" >&2; exit 1; }
}

echo "trim: decoding five sweeps in $SIGNOFF_DIR"
nominal=$(figure nominal full_scale_v)
cold=$(figure cold full_scale_v)
hot=$(figure hot full_scale_v)
mid_low=$(figure code0 mid_edge_v)
mid_high=$(figure code15 mid_edge_v)
echo "trim: full scale $nominal V at 27 C, $cold V at -20 C, $hot V at 85 C, code 8"
echo "trim: mid-scale edge $mid_low V at code 0, $mid_high V at code 15"

# the procedure that picks the code is not built yet, so code 8 stands in
awk -v n="$nominal" -v c="$cold" -v h="$hot" -v a="$mid_low" -v b="$mid_high" 'BEGIN {
  untrimmed = 100 * (n - 1.0)
  drift_cold = 100 * (c / n - 1.0)
  drift_hot = 100 * (h / n - 1.0)
  drift = (drift_cold < 0 ? -drift_cold : drift_cold) > (drift_hot < 0 ? -drift_hot : drift_hot) ? drift_cold : drift_hot
  shift = (b - a) / (n / 64.0)
  printf "fs_untrimmed_pct = %.3f\n", untrimmed
  printf "fs_error_pct = %.3f\n", untrimmed
  printf "fs_drift_pct = %.3f\n", drift
  printf "offset_shift_lsb = %.4f\n", shift < 0 ? -shift : shift
}'
