#!/usr/bin/env bash
# Trim procedure on the model at 27 C and 1.8 V, from block runs of this run's process corner
set -euo pipefail
root=$(pwd)
folder=${SIGNOFF_DIR:?needs SIGNOFF_DIR}
tester=$root/build/model/trim_tester/trim_tester
[[ -x "$tester" ]] || { echo "Error: trim: $tester is not built (make model)"; exit 1; }

bash "$root/scripts/model_blocks.sh" trim 27 1.8 static
output=$("$tester" +static +blocks="$folder/model_trim" 2>&1) || {
  echo "$output"
  echo "Error: trim: the tester sequence on the model stopped"
  exit 1
}
grep -E '^(model|trim): ' <<<"$output" || true

code=$(sed -n 's/^trim_code = \([0-9]*\)$/\1/p' <<<"$output")
full_scale=$(sed -n 's/^full_scale_v = \([-0-9.]*\)$/\1/p' <<<"$output")
untrimmed=$(sed -n 's/^full_scale_code8_v = \([-0-9.]*\)$/\1/p' <<<"$output")
[[ -n "$code" && -n "$full_scale" && -n "$untrimmed" ]] || { echo "Error: trim: no code in the tester's output"; exit 1; }
echo "$code" >"$folder/trim_code"
echo "$full_scale" >"$folder/trim_full_scale"
echo "$untrimmed" >"$folder/trim_untrimmed_scale"
echo "trim: model picks code $code, full scale $full_scale V at 27 C and 1.8 V"
echo "trim_code = $code"
echo "trim_full_scale_v = $full_scale"
