#!/usr/bin/env bash
# Full-scale figures from the trim windows
set -euo pipefail
measure=build/meas/trim_procedure/trim_procedure
folder=${SIGNOFF_DIR:?needs SIGNOFF_DIR}
supply=${SIGNOFF_VDD:?needs SIGNOFF_VDD}

# full scale of one pair of windows
scale() {
  "$measure" +ramp0="$folder/trim_$1_low.dat,$folder/trim_$1_high.dat" +code0="$2" \
    | sed -n "s/^full_scale_code$2_v = \([-0-9.]*\)\$/\1/p" | grep . \
    || { echo "Error: trim: no full scale from the $1 windows" >&2; exit 1; }
}

# mid-scale edge of one window
mid() {
  "$measure" +mid="$folder/trim_mid$1.dat" | sed -n 's/^mid_edge_v = \([-0-9.e+]*\)$/\1/p' | grep . \
    || { echo "Error: trim: no mid-scale edge at code $1" >&2; exit 1; }
}

code=$(cat "$folder/trim_code")
trimmed_at_tester=$(cat "$folder/trim_full_scale")
echo "trim: decoding the windows of code $code at $supply V in $folder"
picked=$(scale picked "$code")
cold=$(scale cold "$code")
hot=$(scale hot "$code")
plain=$(scale plain 8)
echo "trim: full scale $picked V at code $code, $cold V at -20 C, $hot V at 85 C, $plain V at code 8"

awk -v p="$picked" -v c="$cold" -v h="$hot" -v u="$plain" 'BEGIN {
  cold = 100 * (c / p - 1.0)
  hot = 100 * (h / p - 1.0)
  drift = (cold < 0 ? -cold : cold) > (hot < 0 ? -hot : hot) ? cold : hot
  printf "full_scale_v = %.5f\n", p
  printf "fs_error_pct = %.3f\n", 100 * (p - 1.0)
  printf "fs_untrimmed_pct = %.3f\n", 100 * (u - 1.0)
  printf "fs_drift_cold_pct = %.3f\n", cold
  printf "fs_drift_hot_pct = %.3f\n", hot
  printf "fs_drift_pct = %.3f\n", drift
}'

# the mid-scale shift is taken at 1.8 V alone
if awk -v v="$supply" 'BEGIN { exit !(v > 1.799 && v < 1.801) }'; then
  low=$(mid 0)
  high=$(mid 15)
  echo "trim: mid-scale edge $low V at code 0, $high V at code 15"
  awk -v a="$low" -v b="$high" -v f="$trimmed_at_tester" 'BEGIN {
    shift = (b - a) / (f / 64.0)
    printf "offset_shift_lsb = %.4e\n", shift < 0 ? -shift : shift
  }'
fi

# check the model's pick against the procedure on the transistors' own ramps
bash scripts/trim_procedure.sh transistor_trim | grep -E '^trim: (code|predicted)|^transistor_trim_code'
echo "model_trim_code = $code"

# model full scale at the picked code and this run's supply
tester=build/model/trim_tester/trim_tester
if awk -v v="$supply" 'BEGIN { exit !(v > 1.799 && v < 1.801) }'; then
  tag=trim
else
  tag=supply
  bash scripts/model_blocks.sh supply 27 "$supply" static
fi
blocks=$folder/model_$tag
grep -qx "code $code" "$blocks/core_code.dat" || bash scripts/model_blocks.sh "$tag" 27 "$supply" core "$code"
model=$("$tester" +static +blocks="$blocks" +code="$code" | sed -n "s/^full_scale_code${code}_v = \([-0-9.]*\)\$/\1/p" | grep .) \
  || { echo "Error: trim: no model full scale at code $code" >&2; exit 1; }
awk -v m="$model" -v p="$picked" 'BEGIN {
  printf "fs_model_v = %.5f\n", m
  printf "fs_model_difference_pct = %.3f\n", 100 * (m / p - 1.0)
}'
