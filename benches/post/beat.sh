#!/usr/bin/env bash
# Beat error of the transistors, then of the model on the same stimulus
set -euo pipefail
deck=benches/beat.sp
frequency=$(sed -n 's/^\.param frequency=\(.*\)$/\1/p' "$deck" | grep .) || { echo "Error: beat: no frequency in $deck"; exit 1; }
amplitude=$(sed -n 's/^\.param amplitude=\(.*\)$/\1/p' "$deck" | grep .) || { echo "Error: beat: no amplitude in $deck"; exit 1; }

# transistors
transistors=$(bash benches/post/sine.sh beat_error "$frequency" beat.dat)
echo "$transistors"
peak=$(sed -n 's/^peak_error_lsb = \([-0-9.]*\)$/\1/p' <<<"$transistors" | grep .) \
  || { echo "Error: beat: no transistor peak error"; exit 1; }

# model, 150 rows as the transistor run writes
bash scripts/model_sine.sh "$frequency" "$amplitude" 150 model_beat.dat
model=$(bash benches/post/sine.sh beat_error "$frequency" model_beat.dat | sed 's/^peak_error_lsb/model_peak_error_lsb/')
echo "$model"
model_peak=$(sed -n 's/^model_peak_error_lsb = \([-0-9.]*\)$/\1/p' <<<"$model" | grep .) \
  || { echo "Error: beat: no model peak error"; exit 1; }
awk -v a="$peak" -v b="$model_peak" 'BEGIN {
  d = a - b
  printf "model_agreement_lsb = %.4f\n", d < 0 ? -d : d
}'
